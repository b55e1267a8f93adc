v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -20 80 -20 {}
L 4 -80 60 80 60 {}
L 4 -80 -20 -80 60 {}
L 4 80 -20 80 60 {}
L 4 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=MISS dir=in}
T {MISS} -75 -6 0 0 0.2 0.2 {}
L 4 -100 20 -80 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=CUT dir=in}
T {CUT} -75 14 0 0 0.2 0.2 {}
L 4 -100 40 -80 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=PRE_N dir=in}
T {PRE_N} -75 34 0 0 0.2 0.2 {}
L 4 80 0 100 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=MATCH dir=out}
T {MATCH} 75 -6 2 1 0.2 0.2 {}
L 4 80 20 100 20 {}
B 5 97.5 17.5 102.5 22.5 {name=VDD dir=inout}
T {VDD} 75 14 2 1 0.2 0.2 {}
L 4 80 40 100 40 {}
B 5 97.5 37.5 102.5 42.5 {name=VSS dir=inout}
T {VSS} 75 34 2 1 0.2 0.2 {}
T {@symname} 0 65 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 -40 0 0 0.2 0.2 {hcenter=true}
