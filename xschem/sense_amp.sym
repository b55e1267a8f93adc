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
L 4 -100 80 100 80 {}
L 4 -100 -20 -100 80 {}
L 4 100 -20 100 80 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=BIT dir=in}
L 7 -120 0 -100 0 {}
T {BIT} -95 -6 0 0 0.15 0.15 {}
B 5 -122.5 17.5 -117.5 22.5 {name=NBIT dir=in}
L 7 -120 20 -100 20 {}
T {NBIT} -95 14 0 0 0.15 0.15 {}
B 5 -122.5 37.5 -117.5 42.5 {name=VREF dir=in}
L 7 -120 40 -100 40 {}
T {VREF} -95 34 0 0 0.15 0.15 {}
B 5 -122.5 57.5 -117.5 62.5 {name=SAE dir=in}
L 7 -120 60 -100 60 {}
T {SAE} -95 54 0 0 0.15 0.15 {}
B 5 117.5 -2.5 122.5 2.5 {name=Q dir=out}
L 7 100 0 120 0 {}
T {Q} 95 -6 0 1 0.15 0.15 {}
B 5 117.5 17.5 122.5 22.5 {name=QM dir=out}
L 7 100 20 120 20 {}
T {QM} 95 14 0 1 0.15 0.15 {}
B 5 117.5 37.5 122.5 42.5 {name=VDD dir=inout}
L 7 100 40 120 40 {}
T {VDD} 95 34 0 1 0.15 0.15 {}
B 5 117.5 57.5 122.5 62.5 {name=VSS dir=inout}
L 7 100 60 120 60 {}
T {VSS} 95 54 0 1 0.15 0.15 {}
T {@symname} -60 85 0 0 0.2 0.2 {}
T {@name} -100 -40 0 0 0.2 0.2 {}
