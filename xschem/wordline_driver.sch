v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -200 0 0 {name=p1 lab=SEL}
C {devices/ipin.sym} -400 -170 0 0 {name=p2 lab=WEP}
C {devices/ipin.sym} -400 -140 0 0 {name=p3 lab=REP}
C {devices/opin.sym} -400 -110 0 0 {name=p4 lab=WL}
C {devices/opin.sym} -400 -80 0 0 {name=p5 lab=RSEL}
C {devices/opin.sym} -400 -50 0 0 {name=p6 lab=MLPRE_N}
C {devices/ipin.sym} -400 -20 0 0 {name=p7 lab=PRE_N}
C {devices/iopin.sym} -400 10 0 0 {name=p8 lab=VDD}
C {devices/iopin.sym} -400 40 0 0 {name=p9 lab=VWL}
C {devices/iopin.sym} -400 70 0 0 {name=p10 lab=VSS}
T {write enable} -60 -90 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP_WEP
l=0.13u
w=8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 0 0 0 {name=l1 sig_type=std_logic lab=WEP}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=WEP_N}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {W 8u: also lifts GATE through MSET toward VDD at the end of a write} 90 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 110 0 0 {name=MN_WEP
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 110 0 0 {name=l5 sig_type=std_logic lab=WEP}
C {devices/lab_pin.sym} 20 80 0 1 {name=l6 sig_type=std_logic lab=WEP_N}
C {devices/lab_pin.sym} 20 140 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 110 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {W 4u: sinks GATE through MSET} 90 100 0 0 0.15 0.15 {}
T {level shifter} 640 -90 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 0 0 0 {name=MSET
l=0.45u
w=16u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 680 0 0 0 {name=l9 sig_type=std_logic lab=SEL}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l10 sig_type=std_logic lab=GATE}
C {devices/lab_pin.sym} 720 30 0 1 {name=l11 sig_type=std_logic lab=WEP_N}
C {devices/lab_pin.sym} 720 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {W 16u: GATE low in about 0.2 ns at sf_cold, only the keeper fights it} 790 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 110 0 0 {name=MKEEP
l=2u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 680 110 0 0 {name=l13 sig_type=std_logic lab=WL}
C {devices/lab_pin.sym} 720 80 0 1 {name=l14 sig_type=std_logic lab=VWL}
C {devices/lab_pin.sym} 720 140 0 1 {name=l15 sig_type=std_logic lab=GATE}
C {devices/lab_pin.sym} 720 110 0 1 {name=l16 sig_type=std_logic lab=VWL}
T {L 2u: holds GATE in idle rows and loses to MSET} 790 100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 220 0 0 {name=MRELEASE
l=0.40u
w=6u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 680 220 0 0 {name=l17 sig_type=std_logic lab=RELEASE_N}
C {devices/lab_pin.sym} 720 190 0 1 {name=l18 sig_type=std_logic lab=VWL}
C {devices/lab_pin.sym} 720 250 0 1 {name=l19 sig_type=std_logic lab=GATE}
C {devices/lab_pin.sym} 720 220 0 1 {name=l20 sig_type=std_logic lab=VWL}
T {W 6u: GATE to VWL in about 0.1 ns at the end of a write} 790 210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 330 0 0 {name=MREL_WL
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 680 330 0 0 {name=l21 sig_type=std_logic lab=WL}
C {devices/lab_pin.sym} 720 300 0 1 {name=l22 sig_type=std_logic lab=RELEASE_N}
C {devices/lab_pin.sym} 720 360 0 1 {name=l23 sig_type=std_logic lab=REL_S}
C {devices/lab_pin.sym} 720 330 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {gate at VWL, enables the release only while WL is high} 790 320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 440 0 0 {name=MREL_END
l=0.45u
w=8u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 680 440 0 0 {name=l25 sig_type=std_logic lab=WEP_N}
C {devices/lab_pin.sym} 720 410 0 1 {name=l26 sig_type=std_logic lab=REL_S}
C {devices/lab_pin.sym} 720 470 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 440 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {W 8u: RELEASE_N low within about 0.1 ns of WEP_N} 790 430 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 550 0 0 {name=MREL_UP
l=0.40u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 680 550 0 0 {name=l29 sig_type=std_logic lab=WL}
C {devices/lab_pin.sym} 720 520 0 1 {name=l30 sig_type=std_logic lab=VWL}
C {devices/lab_pin.sym} 720 580 0 1 {name=l31 sig_type=std_logic lab=RELEASE_N}
C {devices/lab_pin.sym} 720 550 0 1 {name=l32 sig_type=std_logic lab=VWL}
T {restores RELEASE_N once WL is low} 790 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 660 0 0 {name=MREL_HOLD
l=0.40u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 680 660 0 0 {name=l33 sig_type=std_logic lab=GATE}
C {devices/lab_pin.sym} 720 630 0 1 {name=l34 sig_type=std_logic lab=VWL}
C {devices/lab_pin.sym} 720 690 0 1 {name=l35 sig_type=std_logic lab=RELEASE_N}
C {devices/lab_pin.sym} 720 660 0 1 {name=l36 sig_type=std_logic lab=VWL}
T {holds RELEASE_N at VWL through a write, where MRELEASE would couple it down} 790 650 0 0 0.15 0.15 {}
T {wordline buffer} 1340 -90 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 0 0 0 {name=MP_WL
l=0.40u
w=8u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l37 sig_type=std_logic lab=GATE}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l38 sig_type=std_logic lab=VWL}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l39 sig_type=std_logic lab=WL}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l40 sig_type=std_logic lab=VWL}
T {W 8u: 36 fF of WL to 0.9 VWL in about 0.35 ns} 1490 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 110 0 0 {name=MN_WL
l=0.45u
w=4u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 110 0 0 {name=l41 sig_type=std_logic lab=GATE}
C {devices/lab_pin.sym} 1420 80 0 1 {name=l42 sig_type=std_logic lab=WL}
C {devices/lab_pin.sym} 1420 140 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 110 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {W 4u: gate at VWL, WL below 0.5 V about 0.1 ns after GATE} 1490 100 0 0 0.15 0.15 {}
T {read select} 2040 -90 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 0 0 0 {name=MP_READ_N
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l45 sig_type=std_logic lab=REP}
C {devices/lab_pin.sym} 2120 -30 0 1 {name=l46 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2120 30 0 1 {name=l47 sig_type=std_logic lab=READ_N}
C {devices/lab_pin.sym} 2120 0 0 1 {name=l48 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 110 0 0 {name=MN_READ_N
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2080 110 0 0 {name=l49 sig_type=std_logic lab=REP}
C {devices/lab_pin.sym} 2120 80 0 1 {name=l50 sig_type=std_logic lab=READ_N}
C {devices/lab_pin.sym} 2120 140 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2120 110 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 220 0 0 {name=MN_RSEL
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2080 220 0 0 {name=l53 sig_type=std_logic lab=REP}
C {devices/lab_pin.sym} 2120 190 0 1 {name=l54 sig_type=std_logic lab=RSEL}
C {devices/lab_pin.sym} 2120 250 0 1 {name=l55 sig_type=std_logic lab=SEL}
C {devices/lab_pin.sym} 2120 220 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {one read pull-down gate} 2190 210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 330 0 0 {name=MP_RSEL
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2080 330 0 0 {name=l57 sig_type=std_logic lab=READ_N}
C {devices/lab_pin.sym} 2120 300 0 1 {name=l58 sig_type=std_logic lab=SEL}
C {devices/lab_pin.sym} 2120 360 0 1 {name=l59 sig_type=std_logic lab=RSEL}
C {devices/lab_pin.sym} 2120 330 0 1 {name=l60 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 440 0 0 {name=MN_RSEL_OFF
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2080 440 0 0 {name=l61 sig_type=std_logic lab=READ_N}
C {devices/lab_pin.sym} 2120 410 0 1 {name=l62 sig_type=std_logic lab=RSEL}
C {devices/lab_pin.sym} 2120 470 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2120 440 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {match-line precharge} 2740 -90 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 0 0 0 {name=MN_PRE_SEL
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2780 0 0 0 {name=l65 sig_type=std_logic lab=REP}
C {devices/lab_pin.sym} 2820 -30 0 1 {name=l66 sig_type=std_logic lab=MLPRE_N}
C {devices/lab_pin.sym} 2820 30 0 1 {name=l67 sig_type=std_logic lab=SEL}
C {devices/lab_pin.sym} 2820 0 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {two precharge PMOS gates of one row} 2890 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 110 0 0 {name=MP_PRE_SEL
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2780 110 0 0 {name=l69 sig_type=std_logic lab=READ_N}
C {devices/lab_pin.sym} 2820 80 0 1 {name=l70 sig_type=std_logic lab=SEL}
C {devices/lab_pin.sym} 2820 140 0 1 {name=l71 sig_type=std_logic lab=MLPRE_N}
C {devices/lab_pin.sym} 2820 110 0 1 {name=l72 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 220 0 0 {name=MN_PRE
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2780 220 0 0 {name=l73 sig_type=std_logic lab=READ_N}
C {devices/lab_pin.sym} 2820 190 0 1 {name=l74 sig_type=std_logic lab=MLPRE_N}
C {devices/lab_pin.sym} 2820 250 0 1 {name=l75 sig_type=std_logic lab=PRE_N}
C {devices/lab_pin.sym} 2820 220 0 1 {name=l76 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 330 0 0 {name=MP_PRE
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2780 330 0 0 {name=l77 sig_type=std_logic lab=REP}
C {devices/lab_pin.sym} 2820 300 0 1 {name=l78 sig_type=std_logic lab=PRE_N}
C {devices/lab_pin.sym} 2820 360 0 1 {name=l79 sig_type=std_logic lab=MLPRE_N}
C {devices/lab_pin.sym} 2820 330 0 1 {name=l80 sig_type=std_logic lab=VDD}
