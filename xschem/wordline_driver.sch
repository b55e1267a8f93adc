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
T {write select} -60 -90 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=Mp_write_sel
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 30 2 0 {name=l1 lab=write_n}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=SEL}
C {devices/lab_pin.sym} 20 -30 2 0 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 20 0 2 0 {name=l4 lab=VDD}
T {4u: drives the reset side and the inverter} 90 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 110 0 0 {name=Mp_write_wep
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 140 2 0 {name=l5 lab=write_n}
C {devices/lab_pin.sym} -20 110 0 0 {name=l6 lab=WEP}
C {devices/lab_pin.sym} 20 80 2 0 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 20 110 2 0 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 220 0 0 {name=Mn_write_wep
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 190 2 0 {name=l9 lab=write_n}
C {devices/lab_pin.sym} -20 220 0 0 {name=l10 lab=WEP}
C {devices/lab_pin.sym} 20 250 2 0 {name=l11 lab=write_s}
C {devices/lab_pin.sym} 20 220 2 0 {name=l12 lab=VSS}
T {WEP nearest the output, SEL settles first} 90 210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 330 0 0 {name=Mn_write_sel
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 300 2 0 {name=l13 lab=write_s}
C {devices/lab_pin.sym} -20 330 0 0 {name=l14 lab=SEL}
C {devices/lab_pin.sym} 20 360 2 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 20 330 2 0 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 440 0 0 {name=Mp_write
l=0.13u
w=8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 470 2 0 {name=l17 lab=write}
C {devices/lab_pin.sym} -20 440 0 0 {name=l18 lab=write_n}
C {devices/lab_pin.sym} 20 410 2 0 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 20 440 2 0 {name=l20 lab=VDD}
T {8u/4u: 24u of hv gate} 90 430 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 550 0 0 {name=Mn_write
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 520 2 0 {name=l21 lab=write}
C {devices/lab_pin.sym} -20 550 0 0 {name=l22 lab=write_n}
C {devices/lab_pin.sym} 20 580 2 0 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 20 550 2 0 {name=l24 lab=VSS}
T {level shifter} 640 -90 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 0 0 0 {name=Mset
l=0.45u
w=24u
ng=8
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 720 -30 2 0 {name=l25 lab=gate}
C {devices/lab_pin.sym} 680 0 0 0 {name=l26 lab=write}
C {devices/lab_pin.sym} 720 30 2 0 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 720 0 2 0 {name=l28 lab=VSS}
T {hv 24u: about 50 uA/um with VDD on its gate, wins against the limited pull-up} 790 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 110 0 0 {name=Mlimit_gate
l=0.40u
w=6u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 720 140 2 0 {name=l29 lab=gate_up}
C {devices/lab_pin.sym} 680 110 0 0 {name=l30 lab=write}
C {devices/lab_pin.sym} 720 80 2 0 {name=l31 lab=VWL}
C {devices/lab_pin.sym} 720 110 2 0 {name=l32 lab=VWL}
T {hv 6u: Vgs only VWL - VDD while writing} 790 100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 220 0 0 {name=Mup_gate
l=0.40u
w=6u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 720 250 2 0 {name=l33 lab=gate}
C {devices/lab_pin.sym} 680 220 0 0 {name=l34 lab=hold}
C {devices/lab_pin.sym} 720 190 2 0 {name=l35 lab=gate_up}
C {devices/lab_pin.sym} 720 220 2 0 {name=l36 lab=VWL}
T {6u in series: turns the WL PMOS off within about 150 ps} 790 210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 330 0 0 {name=Mreset
l=0.45u
w=8u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 720 300 2 0 {name=l37 lab=hold}
C {devices/lab_pin.sym} 680 330 0 0 {name=l38 lab=write_n}
C {devices/lab_pin.sym} 720 360 2 0 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 720 330 2 0 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 440 0 0 {name=Mlimit_hold
l=0.40u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 720 470 2 0 {name=l41 lab=hold_up}
C {devices/lab_pin.sym} 680 440 0 0 {name=l42 lab=write_n}
C {devices/lab_pin.sym} 720 410 2 0 {name=l43 lab=VWL}
C {devices/lab_pin.sym} 720 440 2 0 {name=l44 lab=VWL}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 550 0 0 {name=Mup_hold
l=0.40u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 720 580 2 0 {name=l45 lab=hold}
C {devices/lab_pin.sym} 680 550 0 0 {name=l46 lab=gate}
C {devices/lab_pin.sym} 720 520 2 0 {name=l47 lab=hold_up}
C {devices/lab_pin.sym} 720 550 2 0 {name=l48 lab=VWL}
T {hv 2u: lifts hold fast enough to end the contention on gate} 790 540 0 0 0.15 0.15 {}
T {wordline buffer} 1340 -90 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 0 0 0 {name=Mp_wordline
l=0.40u
w=10u
ng=8
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 30 2 0 {name=l49 lab=WL}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l50 lab=gate}
C {devices/lab_pin.sym} 1420 -30 2 0 {name=l51 lab=VWL}
C {devices/lab_pin.sym} 1420 0 2 0 {name=l52 lab=VWL}
T {hv 10u/8u: 50 fF WL to VWL in about 120 ps} 1490 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 110 0 0 {name=Mn_wordline
l=0.45u
w=8u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 80 2 0 {name=l53 lab=WL}
C {devices/lab_pin.sym} 1380 110 0 0 {name=l54 lab=gate}
C {devices/lab_pin.sym} 1420 140 2 0 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 1420 110 2 0 {name=l56 lab=VSS}
T {read select} 2040 -90 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 0 0 0 {name=Mp_read_n
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 30 2 0 {name=l57 lab=read_n}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l58 lab=REP}
C {devices/lab_pin.sym} 2120 -30 2 0 {name=l59 lab=VDD}
C {devices/lab_pin.sym} 2120 0 2 0 {name=l60 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 110 0 0 {name=Mn_read_n
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 80 2 0 {name=l61 lab=read_n}
C {devices/lab_pin.sym} 2080 110 0 0 {name=l62 lab=REP}
C {devices/lab_pin.sym} 2120 140 2 0 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 2120 110 2 0 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 220 0 0 {name=Mn_read_select
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 190 2 0 {name=l65 lab=RSEL}
C {devices/lab_pin.sym} 2080 220 0 0 {name=l66 lab=REP}
C {devices/lab_pin.sym} 2120 250 2 0 {name=l67 lab=SEL}
C {devices/lab_pin.sym} 2120 220 2 0 {name=l68 lab=VSS}
T {one read pull-down gate} 2190 210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 330 0 0 {name=Mp_read_select
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 360 2 0 {name=l69 lab=RSEL}
C {devices/lab_pin.sym} 2080 330 0 0 {name=l70 lab=read_n}
C {devices/lab_pin.sym} 2120 300 2 0 {name=l71 lab=SEL}
C {devices/lab_pin.sym} 2120 330 2 0 {name=l72 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 440 0 0 {name=Mread_off
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 410 2 0 {name=l73 lab=RSEL}
C {devices/lab_pin.sym} 2080 440 0 0 {name=l74 lab=read_n}
C {devices/lab_pin.sym} 2120 470 2 0 {name=l75 lab=VSS}
C {devices/lab_pin.sym} 2120 440 2 0 {name=l76 lab=VSS}
T {match-line precharge} 2740 -90 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 0 0 0 {name=Mn_precharge_sel
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2820 -30 2 0 {name=l77 lab=MLPRE_N}
C {devices/lab_pin.sym} 2780 0 0 0 {name=l78 lab=REP}
C {devices/lab_pin.sym} 2820 30 2 0 {name=l79 lab=SEL}
C {devices/lab_pin.sym} 2820 0 2 0 {name=l80 lab=VSS}
T {two precharge PMOS gates of one row} 2890 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 110 0 0 {name=Mp_precharge_sel
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2820 140 2 0 {name=l81 lab=MLPRE_N}
C {devices/lab_pin.sym} 2780 110 0 0 {name=l82 lab=read_n}
C {devices/lab_pin.sym} 2820 80 2 0 {name=l83 lab=SEL}
C {devices/lab_pin.sym} 2820 110 2 0 {name=l84 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 220 0 0 {name=Mn_precharge_pre
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2820 190 2 0 {name=l85 lab=MLPRE_N}
C {devices/lab_pin.sym} 2780 220 0 0 {name=l86 lab=read_n}
C {devices/lab_pin.sym} 2820 250 2 0 {name=l87 lab=PRE_N}
C {devices/lab_pin.sym} 2820 220 2 0 {name=l88 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 330 0 0 {name=Mp_precharge_pre
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2820 360 2 0 {name=l89 lab=MLPRE_N}
C {devices/lab_pin.sym} 2780 330 0 0 {name=l90 lab=REP}
C {devices/lab_pin.sym} 2820 300 2 0 {name=l91 lab=PRE_N}
C {devices/lab_pin.sym} 2820 330 2 0 {name=l92 lab=VDD}
