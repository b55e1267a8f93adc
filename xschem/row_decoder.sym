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
L 4 -60 360 60 360 {}
L 4 -60 -20 -60 360 {}
L 4 60 -20 60 360 {}
T {@symname} -50 -45 0 0 0.25 0.25 {}
T {@name} -50 365 0 0 0.2 0.2 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=A3 dir=in}
L 7 -80 0 -60 0 {}
T {A3} -55 -6 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=A2 dir=in}
L 7 -80 20 -60 20 {}
T {A2} -55 14 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=A1 dir=in}
L 7 -80 40 -60 40 {}
T {A1} -55 34 0 0 0.15 0.15 {}
B 5 -82.5 57.5 -77.5 62.5 {name=A0 dir=in}
L 7 -80 60 -60 60 {}
T {A0} -55 54 0 0 0.15 0.15 {}
B 5 -82.5 77.5 -77.5 82.5 {name=LE dir=in}
L 7 -80 80 -60 80 {}
T {LE} -55 74 0 0 0.15 0.15 {}
B 5 77.5 -2.5 82.5 2.5 {name=SEL15 dir=out}
L 7 60 0 80 0 {}
T {SEL15} 55 -6 0 1 0.15 0.15 {}
B 5 77.5 17.5 82.5 22.5 {name=SEL14 dir=out}
L 7 60 20 80 20 {}
T {SEL14} 55 14 0 1 0.15 0.15 {}
B 5 77.5 37.5 82.5 42.5 {name=SEL13 dir=out}
L 7 60 40 80 40 {}
T {SEL13} 55 34 0 1 0.15 0.15 {}
B 5 77.5 57.5 82.5 62.5 {name=SEL12 dir=out}
L 7 60 60 80 60 {}
T {SEL12} 55 54 0 1 0.15 0.15 {}
B 5 77.5 77.5 82.5 82.5 {name=SEL11 dir=out}
L 7 60 80 80 80 {}
T {SEL11} 55 74 0 1 0.15 0.15 {}
B 5 77.5 97.5 82.5 102.5 {name=SEL10 dir=out}
L 7 60 100 80 100 {}
T {SEL10} 55 94 0 1 0.15 0.15 {}
B 5 77.5 117.5 82.5 122.5 {name=SEL9 dir=out}
L 7 60 120 80 120 {}
T {SEL9} 55 114 0 1 0.15 0.15 {}
B 5 77.5 137.5 82.5 142.5 {name=SEL8 dir=out}
L 7 60 140 80 140 {}
T {SEL8} 55 134 0 1 0.15 0.15 {}
B 5 77.5 157.5 82.5 162.5 {name=SEL7 dir=out}
L 7 60 160 80 160 {}
T {SEL7} 55 154 0 1 0.15 0.15 {}
B 5 77.5 177.5 82.5 182.5 {name=SEL6 dir=out}
L 7 60 180 80 180 {}
T {SEL6} 55 174 0 1 0.15 0.15 {}
B 5 77.5 197.5 82.5 202.5 {name=SEL5 dir=out}
L 7 60 200 80 200 {}
T {SEL5} 55 194 0 1 0.15 0.15 {}
B 5 77.5 217.5 82.5 222.5 {name=SEL4 dir=out}
L 7 60 220 80 220 {}
T {SEL4} 55 214 0 1 0.15 0.15 {}
B 5 77.5 237.5 82.5 242.5 {name=SEL3 dir=out}
L 7 60 240 80 240 {}
T {SEL3} 55 234 0 1 0.15 0.15 {}
B 5 77.5 257.5 82.5 262.5 {name=SEL2 dir=out}
L 7 60 260 80 260 {}
T {SEL2} 55 254 0 1 0.15 0.15 {}
B 5 77.5 277.5 82.5 282.5 {name=SEL1 dir=out}
L 7 60 280 80 280 {}
T {SEL1} 55 274 0 1 0.15 0.15 {}
B 5 77.5 297.5 82.5 302.5 {name=SEL0 dir=out}
L 7 60 300 80 300 {}
T {SEL0} 55 294 0 1 0.15 0.15 {}
B 5 77.5 317.5 82.5 322.5 {name=VDD dir=inout}
L 7 60 320 80 320 {}
T {VDD} 55 314 0 1 0.15 0.15 {}
B 5 77.5 337.5 82.5 342.5 {name=VSS dir=inout}
L 7 60 340 80 340 {}
T {VSS} 55 334 0 1 0.15 0.15 {}
