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
L 4 -60 260 60 260 {}
L 4 -60 -20 -60 260 {}
L 4 60 -20 60 260 {}
T {@symname} -50 -45 0 0 0.25 0.25 {}
T {@name} -50 265 0 0 0.2 0.2 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=CLK dir=in}
L 7 -80 0 -60 0 {}
T {CLK} -55 -6 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=SRCH dir=in}
L 7 -80 20 -60 20 {}
T {SRCH} -55 14 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=WRITE dir=in}
L 7 -80 40 -60 40 {}
T {WRITE} -55 34 0 0 0.15 0.15 {}
B 5 -82.5 57.5 -77.5 62.5 {name=READ dir=in}
L 7 -80 60 -60 60 {}
T {READ} -55 54 0 0 0.15 0.15 {}
B 5 -82.5 77.5 -77.5 82.5 {name=DONE dir=in}
L 7 -80 80 -60 80 {}
T {DONE} -55 74 0 0 0.15 0.15 {}
B 5 77.5 -2.5 82.5 2.5 {name=LE dir=out}
L 7 60 0 80 0 {}
T {LE} 55 -6 0 1 0.15 0.15 {}
B 5 77.5 17.5 82.5 22.5 {name=PRE_N dir=out}
L 7 60 20 80 20 {}
T {PRE_N} 55 14 0 1 0.15 0.15 {}
B 5 77.5 37.5 82.5 42.5 {name=SE dir=out}
L 7 60 40 80 40 {}
T {SE} 55 34 0 1 0.15 0.15 {}
B 5 77.5 57.5 82.5 62.5 {name=WE dir=out}
L 7 60 60 80 60 {}
T {WE} 55 54 0 1 0.15 0.15 {}
B 5 77.5 77.5 82.5 82.5 {name=WEP dir=out}
L 7 60 80 80 80 {}
T {WEP} 55 74 0 1 0.15 0.15 {}
B 5 77.5 97.5 82.5 102.5 {name=RWP dir=out}
L 7 60 100 80 100 {}
T {RWP} 55 94 0 1 0.15 0.15 {}
B 5 77.5 117.5 82.5 122.5 {name=REP dir=out}
L 7 60 120 80 120 {}
T {REP} 55 114 0 1 0.15 0.15 {}
B 5 77.5 137.5 82.5 142.5 {name=REN dir=out}
L 7 60 140 80 140 {}
T {REN} 55 134 0 1 0.15 0.15 {}
B 5 77.5 157.5 82.5 162.5 {name=SAE dir=out}
L 7 60 160 80 160 {}
T {SAE} 55 154 0 1 0.15 0.15 {}
B 5 77.5 177.5 82.5 182.5 {name=CUT dir=out}
L 7 60 180 80 180 {}
T {CUT} 55 174 0 1 0.15 0.15 {}
B 5 77.5 197.5 82.5 202.5 {name=CUT_N dir=out}
L 7 60 200 80 200 {}
T {CUT_N} 55 194 0 1 0.15 0.15 {}
B 5 77.5 217.5 82.5 222.5 {name=VDD dir=inout}
L 7 60 220 80 220 {}
T {VDD} 55 214 0 1 0.15 0.15 {}
B 5 77.5 237.5 82.5 242.5 {name=VSS dir=inout}
L 7 60 240 80 240 {}
T {VSS} 55 234 0 1 0.15 0.15 {}
