v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -200 0 0 {name=p1 lab=ML}
C {devices/ipin.sym} -400 -170 0 0 {name=p2 lab=MLPRE_N}
C {devices/ipin.sym} -400 -140 0 0 {name=p3 lab=RSEL}
C {devices/ipin.sym} -400 -110 0 0 {name=p4 lab=CUT}
C {devices/ipin.sym} -400 -80 0 0 {name=p5 lab=CUT_N}
C {devices/opin.sym} -400 -50 0 0 {name=p6 lab=MISS}
C {devices/iopin.sym} -400 -20 0 0 {name=p7 lab=VDD}
C {devices/iopin.sym} -400 10 0 0 {name=p8 lab=VSS}
T {match line precharge and read pull-down} -60 -90 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPML
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 0 0 0 {name=l1 sig_type=std_logic lab=MLPRE_N}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=ML}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {W 0.6u: recharges about 40 fF of ML and, through the cut-off gate, SN well inside 1 ns} 90 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 110 0 0 {name=MRD
l=0.13u
w=6u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 110 0 0 {name=l5 sig_type=std_logic lab=RSEL}
C {devices/lab_pin.sym} 20 80 0 1 {name=l6 sig_type=std_logic lab=ML}
C {devices/lab_pin.sym} 20 140 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 110 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {W 6u: holds ML near 0.1 V against 16 discharging bit lines, so a read senses within about 1 ns} 90 100 0 0 0.15 0.15 {}
T {cut-off gate} 640 -90 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 0 0 0 {name=MCN
l=0.13u
w=2u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 680 0 0 0 {name=l9 sig_type=std_logic lab=CUT}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l10 sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} 720 30 0 1 {name=l11 sig_type=std_logic lab=ML}
C {devices/lab_pin.sym} 720 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {W 2u: keeps SN within about 0.1 V of ML in mid-swing, where both halves are weak (shared drain on SN)} 790 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 110 0 0 {name=MCP
l=0.13u
w=2u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 680 110 0 0 {name=l13 sig_type=std_logic lab=CUT_N}
C {devices/lab_pin.sym} 720 80 0 1 {name=l14 sig_type=std_logic lab=ML}
C {devices/lab_pin.sym} 720 140 0 1 {name=l15 sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} 720 110 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {W 2u: carries the upper swing, where the NMOS is nearly off; SN is precharged through this gate, CUT is high in every precharge} 790 100 0 0 0.15 0.15 {}
T {trip stage} 1340 -90 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=MP1
l=0.13u
w=3u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l17 sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l18 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l19 sig_type=std_logic lab=DETECT}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {W 3u: the DC trip is set against the starved NMOS, at least 0.1 V above the held-line knee at fs_hot} 1490 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 110 0 0 {name=MN1
l=1u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 110 0 0 {name=l21 sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} 1420 80 0 1 {name=l22 sig_type=std_logic lab=DETECT}
C {devices/lab_pin.sym} 1420 140 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 110 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {L 1u: weak pull-down lifts the trip to about 0.63 VDD at tt and resets DETECT when SN is precharged} 1490 100 0 0 0.15 0.15 {}
T {buffers} 2040 -90 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 0 0 0 {name=MP2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l25 sig_type=std_logic lab=DETECT}
C {devices/lab_pin.sym} 2120 -30 0 1 {name=l26 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2120 30 0 1 {name=l27 sig_type=std_logic lab=DETECT_B}
C {devices/lab_pin.sym} 2120 0 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {skewed low, so DETECT_B falls early in the DETECT rise} 2190 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 110 0 0 {name=MN2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2080 110 0 0 {name=l29 sig_type=std_logic lab=DETECT}
C {devices/lab_pin.sym} 2120 80 0 1 {name=l30 sig_type=std_logic lab=DETECT_B}
C {devices/lab_pin.sym} 2120 140 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2120 110 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {W 1u: drives the 4u output PMOS} 2190 100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 220 0 0 {name=MP3
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2080 220 0 0 {name=l33 sig_type=std_logic lab=DETECT_B}
C {devices/lab_pin.sym} 2120 190 0 1 {name=l34 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2120 250 0 1 {name=l35 sig_type=std_logic lab=MISS}
C {devices/lab_pin.sym} 2120 220 0 1 {name=l36 sig_type=std_logic lab=VDD}
T {W 4u: one match latch input (5u of gate) and 5 fF of wire} 2190 210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 330 0 0 {name=MN3
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2080 330 0 0 {name=l37 sig_type=std_logic lab=DETECT_B}
C {devices/lab_pin.sym} 2120 300 0 1 {name=l38 sig_type=std_logic lab=MISS}
C {devices/lab_pin.sym} 2120 360 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2120 330 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {W 0.4u: MISS only has to fall in the precharge} 2190 320 0 0 0.15 0.15 {}
