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
L 4 -60 60 60 60 {}
L 4 -60 -20 -60 60 {}
L 4 60 -20 60 60 {}
T {@symname} -50 -45 0 0 0.25 0.25 {}
T {@name} -50 65 0 0 0.2 0.2 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=MISS dir=in}
L 7 -80 0 -60 0 {}
T {MISS} -55 -6 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=CUT dir=in}
L 7 -80 20 -60 20 {}
T {CUT} -55 14 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=PRE_N dir=in}
L 7 -80 40 -60 40 {}
T {PRE_N} -55 34 0 0 0.15 0.15 {}
B 5 77.5 -2.5 82.5 2.5 {name=MATCH dir=out}
L 7 60 0 80 0 {}
T {MATCH} 55 -6 0 1 0.15 0.15 {}
B 5 77.5 17.5 82.5 22.5 {name=VDD dir=inout}
L 7 60 20 80 20 {}
T {VDD} 55 14 0 1 0.15 0.15 {}
B 5 77.5 37.5 82.5 42.5 {name=VSS dir=inout}
L 7 60 40 80 40 {}
T {VSS} 55 34 0 1 0.15 0.15 {}
