v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -20 60 -20 {}
L 4 -60 120 60 120 {}
L 4 -60 -20 -60 120 {}
L 4 60 -20 60 120 {}
T {@symname} -50 -45 0 0 0.25 0.25 {}
T {@name} -50 125 0 0 0.2 0.2 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=SEL dir=in}
L 7 -80 0 -60 0 {}
T {SEL} -55 -6 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=WEP dir=in}
L 7 -80 20 -60 20 {}
T {WEP} -55 14 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=REP dir=in}
L 7 -80 40 -60 40 {}
T {REP} -55 34 0 0 0.15 0.15 {}
B 5 77.5 -2.5 82.5 2.5 {name=WL dir=out}
L 7 60 0 80 0 {}
T {WL} 55 -6 0 1 0.15 0.15 {}
B 5 77.5 17.5 82.5 22.5 {name=RSEL dir=out}
L 7 60 20 80 20 {}
T {RSEL} 55 14 0 1 0.15 0.15 {}
B 5 77.5 37.5 82.5 42.5 {name=MLPRE_N dir=out}
L 7 60 40 80 40 {}
T {MLPRE_N} 55 34 0 1 0.15 0.15 {}
B 5 -82.5 57.5 -77.5 62.5 {name=PRE_N dir=in}
L 7 -80 60 -60 60 {}
T {PRE_N} -55 54 0 0 0.15 0.15 {}
B 5 77.5 57.5 82.5 62.5 {name=VDD dir=inout}
L 7 60 60 80 60 {}
T {VDD} 55 54 0 1 0.15 0.15 {}
B 5 77.5 77.5 82.5 82.5 {name=VWL dir=inout}
L 7 60 80 80 80 {}
T {VWL} 55 74 0 1 0.15 0.15 {}
B 5 77.5 97.5 82.5 102.5 {name=VSS dir=inout}
L 7 60 100 80 100 {}
T {VSS} 55 94 0 1 0.15 0.15 {}
