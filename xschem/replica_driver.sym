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
B 5 -82.5 -2.5 -77.5 2.5 {name=PRE_N dir=in}
L 7 -80 0 -60 0 {}
T {PRE_N} -55 -6 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=SE dir=in}
L 7 -80 20 -60 20 {}
T {SE} -55 14 0 0 0.15 0.15 {}
B 5 77.5 -2.5 82.5 2.5 {name=RSL dir=inout}
L 7 60 0 80 0 {}
T {RSL} 55 -6 0 1 0.15 0.15 {}
B 5 77.5 17.5 82.5 22.5 {name=DL1 dir=inout}
L 7 60 20 80 20 {}
T {DL1} 55 14 0 1 0.15 0.15 {}
B 5 77.5 37.5 82.5 42.5 {name=DL2 dir=inout}
L 7 60 40 80 40 {}
T {DL2} 55 34 0 1 0.15 0.15 {}
B 5 77.5 57.5 82.5 62.5 {name=DL3 dir=inout}
L 7 60 60 80 60 {}
T {DL3} 55 54 0 1 0.15 0.15 {}
B 5 77.5 77.5 82.5 82.5 {name=DL4 dir=inout}
L 7 60 80 80 80 {}
T {DL4} 55 74 0 1 0.15 0.15 {}
B 5 77.5 97.5 82.5 102.5 {name=DL5 dir=inout}
L 7 60 100 80 100 {}
T {DL5} 55 94 0 1 0.15 0.15 {}
B 5 77.5 117.5 82.5 122.5 {name=DL6 dir=inout}
L 7 60 120 80 120 {}
T {DL6} 55 114 0 1 0.15 0.15 {}
B 5 77.5 137.5 82.5 142.5 {name=DL7 dir=inout}
L 7 60 140 80 140 {}
T {DL7} 55 134 0 1 0.15 0.15 {}
B 5 77.5 157.5 82.5 162.5 {name=DL8 dir=inout}
L 7 60 160 80 160 {}
T {DL8} 55 154 0 1 0.15 0.15 {}
B 5 77.5 177.5 82.5 182.5 {name=DL9 dir=inout}
L 7 60 180 80 180 {}
T {DL9} 55 174 0 1 0.15 0.15 {}
B 5 77.5 197.5 82.5 202.5 {name=DL10 dir=inout}
L 7 60 200 80 200 {}
T {DL10} 55 194 0 1 0.15 0.15 {}
B 5 77.5 217.5 82.5 222.5 {name=DL11 dir=inout}
L 7 60 220 80 220 {}
T {DL11} 55 214 0 1 0.15 0.15 {}
B 5 77.5 237.5 82.5 242.5 {name=DL12 dir=inout}
L 7 60 240 80 240 {}
T {DL12} 55 234 0 1 0.15 0.15 {}
B 5 77.5 257.5 82.5 262.5 {name=DL13 dir=inout}
L 7 60 260 80 260 {}
T {DL13} 55 254 0 1 0.15 0.15 {}
B 5 77.5 277.5 82.5 282.5 {name=DL14 dir=inout}
L 7 60 280 80 280 {}
T {DL14} 55 274 0 1 0.15 0.15 {}
B 5 77.5 297.5 82.5 302.5 {name=DL15 dir=inout}
L 7 60 300 80 300 {}
T {DL15} 55 294 0 1 0.15 0.15 {}
B 5 77.5 317.5 82.5 322.5 {name=VDD dir=inout}
L 7 60 320 80 320 {}
T {VDD} 55 314 0 1 0.15 0.15 {}
B 5 77.5 337.5 82.5 342.5 {name=VSS dir=inout}
L 7 60 340 80 340 {}
T {VSS} 55 334 0 1 0.15 0.15 {}
