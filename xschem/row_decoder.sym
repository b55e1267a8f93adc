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
L 4 -100 360 100 360 {}
L 4 -100 -20 -100 360 {}
L 4 100 -20 100 360 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=A3 dir=in}
L 7 -120 0 -100 0 {}
T {A3} -95 -6 0 0 0.15 0.15 {}
B 5 -122.5 17.5 -117.5 22.5 {name=A2 dir=in}
L 7 -120 20 -100 20 {}
T {A2} -95 14 0 0 0.15 0.15 {}
B 5 -122.5 37.5 -117.5 42.5 {name=A1 dir=in}
L 7 -120 40 -100 40 {}
T {A1} -95 34 0 0 0.15 0.15 {}
B 5 -122.5 57.5 -117.5 62.5 {name=A0 dir=in}
L 7 -120 60 -100 60 {}
T {A0} -95 54 0 0 0.15 0.15 {}
B 5 -122.5 77.5 -117.5 82.5 {name=CLK dir=in}
L 7 -120 80 -100 80 {}
T {CLK} -95 74 0 0 0.15 0.15 {}
B 5 117.5 -2.5 122.5 2.5 {name=SEL15 dir=out}
L 7 100 0 120 0 {}
T {SEL15} 95 -6 0 1 0.15 0.15 {}
B 5 117.5 17.5 122.5 22.5 {name=SEL14 dir=out}
L 7 100 20 120 20 {}
T {SEL14} 95 14 0 1 0.15 0.15 {}
B 5 117.5 37.5 122.5 42.5 {name=SEL13 dir=out}
L 7 100 40 120 40 {}
T {SEL13} 95 34 0 1 0.15 0.15 {}
B 5 117.5 57.5 122.5 62.5 {name=SEL12 dir=out}
L 7 100 60 120 60 {}
T {SEL12} 95 54 0 1 0.15 0.15 {}
B 5 117.5 77.5 122.5 82.5 {name=SEL11 dir=out}
L 7 100 80 120 80 {}
T {SEL11} 95 74 0 1 0.15 0.15 {}
B 5 117.5 97.5 122.5 102.5 {name=SEL10 dir=out}
L 7 100 100 120 100 {}
T {SEL10} 95 94 0 1 0.15 0.15 {}
B 5 117.5 117.5 122.5 122.5 {name=SEL9 dir=out}
L 7 100 120 120 120 {}
T {SEL9} 95 114 0 1 0.15 0.15 {}
B 5 117.5 137.5 122.5 142.5 {name=SEL8 dir=out}
L 7 100 140 120 140 {}
T {SEL8} 95 134 0 1 0.15 0.15 {}
B 5 117.5 157.5 122.5 162.5 {name=SEL7 dir=out}
L 7 100 160 120 160 {}
T {SEL7} 95 154 0 1 0.15 0.15 {}
B 5 117.5 177.5 122.5 182.5 {name=SEL6 dir=out}
L 7 100 180 120 180 {}
T {SEL6} 95 174 0 1 0.15 0.15 {}
B 5 117.5 197.5 122.5 202.5 {name=SEL5 dir=out}
L 7 100 200 120 200 {}
T {SEL5} 95 194 0 1 0.15 0.15 {}
B 5 117.5 217.5 122.5 222.5 {name=SEL4 dir=out}
L 7 100 220 120 220 {}
T {SEL4} 95 214 0 1 0.15 0.15 {}
B 5 117.5 237.5 122.5 242.5 {name=SEL3 dir=out}
L 7 100 240 120 240 {}
T {SEL3} 95 234 0 1 0.15 0.15 {}
B 5 117.5 257.5 122.5 262.5 {name=SEL2 dir=out}
L 7 100 260 120 260 {}
T {SEL2} 95 254 0 1 0.15 0.15 {}
B 5 117.5 277.5 122.5 282.5 {name=SEL1 dir=out}
L 7 100 280 120 280 {}
T {SEL1} 95 274 0 1 0.15 0.15 {}
B 5 117.5 297.5 122.5 302.5 {name=SEL0 dir=out}
L 7 100 300 120 300 {}
T {SEL0} 95 294 0 1 0.15 0.15 {}
B 5 117.5 317.5 122.5 322.5 {name=VDD dir=inout}
L 7 100 320 120 320 {}
T {VDD} 95 314 0 1 0.15 0.15 {}
B 5 117.5 337.5 122.5 342.5 {name=VSS dir=inout}
L 7 100 340 120 340 {}
T {VSS} 95 334 0 1 0.15 0.15 {}
T {@symname} -60 365 0 0 0.2 0.2 {}
T {@name} -100 -40 0 0 0.2 0.2 {}
