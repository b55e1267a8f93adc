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
B 5 -82.5 -2.5 -77.5 2.5 {name=IN dir=in}
L 7 -80 0 -60 0 {}
T {IN} -55 -6 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=LE dir=in}
L 7 -80 20 -60 20 {}
T {LE} -55 14 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=T2 dir=in}
L 7 -80 40 -60 40 {}
T {T2} -55 34 0 0 0.15 0.15 {}
B 5 -82.5 57.5 -77.5 62.5 {name=T1 dir=in}
L 7 -80 60 -60 60 {}
T {T1} -55 54 0 0 0.15 0.15 {}
B 5 -82.5 77.5 -77.5 82.5 {name=T0 dir=in}
L 7 -80 80 -60 80 {}
T {T0} -55 74 0 0 0.15 0.15 {}
B 5 -82.5 97.5 -77.5 102.5 {name=EARLY dir=in}
L 7 -80 100 -60 100 {}
T {EARLY} -55 94 0 0 0.15 0.15 {}
B 5 77.5 -2.5 82.5 2.5 {name=OUT dir=out}
L 7 60 0 80 0 {}
T {OUT} 55 -6 0 1 0.15 0.15 {}
B 5 77.5 17.5 82.5 22.5 {name=VDD dir=inout}
L 7 60 20 80 20 {}
T {VDD} 55 14 0 1 0.15 0.15 {}
B 5 77.5 37.5 82.5 42.5 {name=VSS dir=inout}
L 7 60 40 80 40 {}
T {VSS} 55 34 0 1 0.15 0.15 {}
