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
L 4 -100 60 100 60 {}
L 4 -100 -20 -100 60 {}
L 4 100 -20 100 60 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=REN dir=in}
L 7 -120 0 -100 0 {}
T {REN} -95 -6 0 0 0.15 0.15 {}
B 5 117.5 -2.5 122.5 2.5 {name=VREF dir=out}
L 7 100 0 120 0 {}
T {VREF} 95 -6 0 1 0.15 0.15 {}
B 5 117.5 17.5 122.5 22.5 {name=VDD dir=inout}
L 7 100 20 120 20 {}
T {VDD} 95 14 0 1 0.15 0.15 {}
B 5 117.5 37.5 122.5 42.5 {name=VSS dir=inout}
L 7 100 40 120 40 {}
T {VSS} 95 34 0 1 0.15 0.15 {}
T {@symname} -60 65 0 0 0.2 0.2 {}
T {@name} -100 -40 0 0 0.2 0.2 {}
