v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -20 100 -20 {}
L 4 -100 120 100 120 {}
L 4 -100 -20 -100 120 {}
L 4 100 -20 100 120 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=SEL dir=in}
L 7 -120 0 -100 0 {}
T {SEL} -95 -6 0 0 0.15 0.15 {}
B 5 -122.5 17.5 -117.5 22.5 {name=WEP dir=in}
L 7 -120 20 -100 20 {}
T {WEP} -95 14 0 0 0.15 0.15 {}
B 5 -122.5 37.5 -117.5 42.5 {name=REP dir=in}
L 7 -120 40 -100 40 {}
T {REP} -95 34 0 0 0.15 0.15 {}
B 5 117.5 -2.5 122.5 2.5 {name=WL dir=out}
L 7 100 0 120 0 {}
T {WL} 95 -6 0 1 0.15 0.15 {}
B 5 117.5 17.5 122.5 22.5 {name=RSEL dir=out}
L 7 100 20 120 20 {}
T {RSEL} 95 14 0 1 0.15 0.15 {}
B 5 117.5 37.5 122.5 42.5 {name=MLPRE_N dir=out}
L 7 100 40 120 40 {}
T {MLPRE_N} 95 34 0 1 0.15 0.15 {}
B 5 -122.5 57.5 -117.5 62.5 {name=PRE_N dir=in}
L 7 -120 60 -100 60 {}
T {PRE_N} -95 54 0 0 0.15 0.15 {}
B 5 117.5 57.5 122.5 62.5 {name=VDD dir=inout}
L 7 100 60 120 60 {}
T {VDD} 95 54 0 1 0.15 0.15 {}
B 5 117.5 77.5 122.5 82.5 {name=VWL dir=inout}
L 7 100 80 120 80 {}
T {VWL} 95 74 0 1 0.15 0.15 {}
B 5 117.5 97.5 122.5 102.5 {name=VSS dir=inout}
L 7 100 100 120 100 {}
T {VSS} 95 94 0 1 0.15 0.15 {}
T {@symname} -60 125 0 0 0.2 0.2 {}
T {@name} -100 -40 0 0 0.2 0.2 {}
