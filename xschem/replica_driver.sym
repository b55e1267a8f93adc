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
B 5 -122.5 -2.5 -117.5 2.5 {name=PRE_N dir=in}
L 7 -120 0 -100 0 {}
T {PRE_N} -95 -6 0 0 0.15 0.15 {}
B 5 -122.5 17.5 -117.5 22.5 {name=SE dir=in}
L 7 -120 20 -100 20 {}
T {SE} -95 14 0 0 0.15 0.15 {}
B 5 117.5 -2.5 122.5 2.5 {name=RSL dir=inout}
L 7 100 0 120 0 {}
T {RSL} 95 -6 0 1 0.15 0.15 {}
B 5 117.5 17.5 122.5 22.5 {name=DL1 dir=inout}
L 7 100 20 120 20 {}
T {DL1} 95 14 0 1 0.15 0.15 {}
B 5 117.5 37.5 122.5 42.5 {name=DL2 dir=inout}
L 7 100 40 120 40 {}
T {DL2} 95 34 0 1 0.15 0.15 {}
B 5 117.5 57.5 122.5 62.5 {name=DL3 dir=inout}
L 7 100 60 120 60 {}
T {DL3} 95 54 0 1 0.15 0.15 {}
B 5 117.5 77.5 122.5 82.5 {name=DL4 dir=inout}
L 7 100 80 120 80 {}
T {DL4} 95 74 0 1 0.15 0.15 {}
B 5 117.5 97.5 122.5 102.5 {name=DL5 dir=inout}
L 7 100 100 120 100 {}
T {DL5} 95 94 0 1 0.15 0.15 {}
B 5 117.5 117.5 122.5 122.5 {name=DL6 dir=inout}
L 7 100 120 120 120 {}
T {DL6} 95 114 0 1 0.15 0.15 {}
B 5 117.5 137.5 122.5 142.5 {name=DL7 dir=inout}
L 7 100 140 120 140 {}
T {DL7} 95 134 0 1 0.15 0.15 {}
B 5 117.5 157.5 122.5 162.5 {name=DL8 dir=inout}
L 7 100 160 120 160 {}
T {DL8} 95 154 0 1 0.15 0.15 {}
B 5 117.5 177.5 122.5 182.5 {name=DL9 dir=inout}
L 7 100 180 120 180 {}
T {DL9} 95 174 0 1 0.15 0.15 {}
B 5 117.5 197.5 122.5 202.5 {name=DL10 dir=inout}
L 7 100 200 120 200 {}
T {DL10} 95 194 0 1 0.15 0.15 {}
B 5 117.5 217.5 122.5 222.5 {name=DL11 dir=inout}
L 7 100 220 120 220 {}
T {DL11} 95 214 0 1 0.15 0.15 {}
B 5 117.5 237.5 122.5 242.5 {name=DL12 dir=inout}
L 7 100 240 120 240 {}
T {DL12} 95 234 0 1 0.15 0.15 {}
B 5 117.5 257.5 122.5 262.5 {name=DL13 dir=inout}
L 7 100 260 120 260 {}
T {DL13} 95 254 0 1 0.15 0.15 {}
B 5 117.5 277.5 122.5 282.5 {name=DL14 dir=inout}
L 7 100 280 120 280 {}
T {DL14} 95 274 0 1 0.15 0.15 {}
B 5 117.5 297.5 122.5 302.5 {name=DL15 dir=inout}
L 7 100 300 120 300 {}
T {DL15} 95 294 0 1 0.15 0.15 {}
B 5 117.5 317.5 122.5 322.5 {name=VDD dir=inout}
L 7 100 320 120 320 {}
T {VDD} 95 314 0 1 0.15 0.15 {}
B 5 117.5 337.5 122.5 342.5 {name=VSS dir=inout}
L 7 100 340 120 340 {}
T {VSS} 95 334 0 1 0.15 0.15 {}
T {@symname} -60 365 0 0 0.2 0.2 {}
T {@name} -100 -40 0 0 0.2 0.2 {}
