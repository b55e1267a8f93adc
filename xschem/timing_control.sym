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
L 4 -80 240 80 240 {}
L 4 -80 -20 -80 240 {}
L 4 80 -20 80 240 {}
L 4 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=CLK dir=in}
T {CLK} -75 -6 0 0 0.2 0.2 {}
L 4 -100 20 -80 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=SRCH dir=in}
T {SRCH} -75 14 0 0 0.2 0.2 {}
L 4 -100 40 -80 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=WRITE dir=in}
T {WRITE} -75 34 0 0 0.2 0.2 {}
L 4 -100 60 -80 60 {}
B 5 -102.5 57.5 -97.5 62.5 {name=READ dir=in}
T {READ} -75 54 0 0 0.2 0.2 {}
L 4 -100 80 -80 80 {}
B 5 -102.5 77.5 -97.5 82.5 {name=DONE dir=in}
T {DONE} -75 74 0 0 0.2 0.2 {}
L 4 80 0 100 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=PRE_N dir=out}
T {PRE_N} 75 -6 2 1 0.2 0.2 {}
L 4 80 20 100 20 {}
B 5 97.5 17.5 102.5 22.5 {name=SE dir=out}
T {SE} 75 14 2 1 0.2 0.2 {}
L 4 80 40 100 40 {}
B 5 97.5 37.5 102.5 42.5 {name=WE dir=out}
T {WE} 75 34 2 1 0.2 0.2 {}
L 4 80 60 100 60 {}
B 5 97.5 57.5 102.5 62.5 {name=WEP dir=out}
T {WEP} 75 54 2 1 0.2 0.2 {}
L 4 80 80 100 80 {}
B 5 97.5 77.5 102.5 82.5 {name=RWP dir=out}
T {RWP} 75 74 2 1 0.2 0.2 {}
L 4 80 100 100 100 {}
B 5 97.5 97.5 102.5 102.5 {name=REP dir=out}
T {REP} 75 94 2 1 0.2 0.2 {}
L 4 80 120 100 120 {}
B 5 97.5 117.5 102.5 122.5 {name=REN dir=out}
T {REN} 75 114 2 1 0.2 0.2 {}
L 4 80 140 100 140 {}
B 5 97.5 137.5 102.5 142.5 {name=SAE dir=out}
T {SAE} 75 134 2 1 0.2 0.2 {}
L 4 80 160 100 160 {}
B 5 97.5 157.5 102.5 162.5 {name=CUT dir=out}
T {CUT} 75 154 2 1 0.2 0.2 {}
L 4 80 180 100 180 {}
B 5 97.5 177.5 102.5 182.5 {name=CUT_N dir=out}
T {CUT_N} 75 174 2 1 0.2 0.2 {}
L 4 80 200 100 200 {}
B 5 97.5 197.5 102.5 202.5 {name=VDD dir=inout}
T {VDD} 75 194 2 1 0.2 0.2 {}
L 4 80 220 100 220 {}
B 5 97.5 217.5 102.5 222.5 {name=VSS dir=inout}
T {VSS} 75 214 2 1 0.2 0.2 {}
T {@symname} 0 245 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 -40 0 0 0.2 0.2 {hcenter=true}
