v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -200 0 0 {name=p1 lab=IN}
C {devices/ipin.sym} -400 -170 0 0 {name=p2 lab=LE}
C {devices/ipin.sym} -400 -140 0 0 {name=p3 lab=T2}
C {devices/ipin.sym} -400 -110 0 0 {name=p4 lab=T1}
C {devices/ipin.sym} -400 -80 0 0 {name=p5 lab=T0}
C {devices/ipin.sym} -400 -50 0 0 {name=p6 lab=EARLY}
C {devices/opin.sym} -400 -20 0 0 {name=p7 lab=OUT}
C {devices/iopin.sym} -400 10 0 0 {name=p8 lab=VDD}
C {devices/iopin.sym} -400 40 0 0 {name=p9 lab=VSS}
T {current-starved ramp} -60 -90 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPRE
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 0 0 0 {name=l1 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=RAMP}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {W 1.5u: recharges the ramp and every load within the precharge} 90 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 110 0 0 {name=MIN
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 110 0 0 {name=l5 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 20 80 0 1 {name=l6 sig_type=std_logic lab=RAMP}
C {devices/lab_pin.sym} 20 140 0 1 {name=l7 sig_type=std_logic lab=ARMD}
C {devices/lab_pin.sym} 20 110 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {W 2u: switch only, the starve device sets the current} 90 100 0 0 0.15 0.15 {}
T {the ramp also resets when LE rises, without waiting for FIRE to fall, so DONE} -60 200 0 0 0.15 0.15 {}
T {is low again well before the next edge at ss_cold} -60 260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 340 0 0 {name=MPRUN
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 340 0 0 {name=l9 sig_type=std_logic lab=RUN}
C {devices/lab_pin.sym} 20 310 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 370 0 1 {name=l11 sig_type=std_logic lab=RAMP}
C {devices/lab_pin.sym} 20 340 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {W 2u: the ramp and its loads back up within about 0.2 ns at ss_cold, and it holds the ramp against the starved tail while FIRE is still high} 90 330 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 450 0 0 {name=MPLE
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 450 0 0 {name=l13 sig_type=std_logic lab=LE}
C {devices/lab_pin.sym} 20 420 0 1 {name=l14 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 480 0 1 {name=l15 sig_type=std_logic lab=RUN}
C {devices/lab_pin.sym} 20 450 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {small: one more gate on LE} 90 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 560 0 0 {name=MNLE
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 560 0 0 {name=l17 sig_type=std_logic lab=LE}
C {devices/lab_pin.sym} 20 530 0 1 {name=l18 sig_type=std_logic lab=RUN}
C {devices/lab_pin.sym} 20 590 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 560 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 670 0 0 {name=MSTV
l=0.4u
w=0.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 670 0 0 {name=l21 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 640 0 1 {name=l22 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 20 700 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 670 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {gate at VDD, L 0.4u: ramp current for about 45 ps a code step at tt, never off} 90 660 0 0 0.15 0.15 {}
T {code bit 0} 640 -90 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 0 0 0 {name=MPT0B
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 680 0 0 0 {name=l25 sig_type=std_logic lab=T0}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l26 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 30 0 1 {name=l27 sig_type=std_logic lab=T0_B}
C {devices/lab_pin.sym} 720 0 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {static code, minimum size} 790 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 110 0 0 {name=MNT0B
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 680 110 0 0 {name=l29 sig_type=std_logic lab=T0}
C {devices/lab_pin.sym} 720 80 0 1 {name=l30 sig_type=std_logic lab=T0_B}
C {devices/lab_pin.sym} 720 140 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 110 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {static, minimum size} 790 100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 220 0 0 {name=MNSW0
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 680 220 0 0 {name=l33 sig_type=std_logic lab=T0}
C {devices/lab_pin.sym} 720 190 0 1 {name=l34 sig_type=std_logic lab=RAMP}
C {devices/lab_pin.sym} 720 250 0 1 {name=l35 sig_type=std_logic lab=LOAD0}
C {devices/lab_pin.sym} 720 220 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {W 0.4u: 0.4u of switch per load unit, so every unit lags the ramp alike} 790 210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 330 0 0 {name=MPSW0
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 680 330 0 0 {name=l37 sig_type=std_logic lab=T0_B}
C {devices/lab_pin.sym} 720 300 0 1 {name=l38 sig_type=std_logic lab=LOAD0}
C {devices/lab_pin.sym} 720 360 0 1 {name=l39 sig_type=std_logic lab=RAMP}
C {devices/lab_pin.sym} 720 330 0 1 {name=l40 sig_type=std_logic lab=VDD}
T {same width as its NMOS, carries the upper part of the ramp} 790 320 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 700 440 0 0 {name=C0_0
model=cap_cmim
w=2.8u
l=2.8u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 700 410 0 0 {name=l41 sig_type=std_logic lab=LOAD0}
C {devices/lab_pin.sym} 700 470 0 0 {name=l42 sig_type=std_logic lab=VSS}
T {2.8u square, about 12 fF: one load unit} 790 430 0 0 0.15 0.15 {}
T {code bit 1} 1340 -90 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=MPT1B
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l43 sig_type=std_logic lab=T1}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l44 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l45 sig_type=std_logic lab=T1_B}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l46 sig_type=std_logic lab=VDD}
T {static code, minimum size} 1490 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 110 0 0 {name=MNT1B
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 110 0 0 {name=l47 sig_type=std_logic lab=T1}
C {devices/lab_pin.sym} 1420 80 0 1 {name=l48 sig_type=std_logic lab=T1_B}
C {devices/lab_pin.sym} 1420 140 0 1 {name=l49 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 110 0 1 {name=l50 sig_type=std_logic lab=VSS}
T {static, minimum size} 1490 100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 220 0 0 {name=MNSW1
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 220 0 0 {name=l51 sig_type=std_logic lab=T1}
C {devices/lab_pin.sym} 1420 190 0 1 {name=l52 sig_type=std_logic lab=RAMP}
C {devices/lab_pin.sym} 1420 250 0 1 {name=l53 sig_type=std_logic lab=LOAD1}
C {devices/lab_pin.sym} 1420 220 0 1 {name=l54 sig_type=std_logic lab=VSS}
T {W 0.8u: 0.4u of switch per load unit, so every unit lags the ramp alike} 1490 210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 330 0 0 {name=MPSW1
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 330 0 0 {name=l55 sig_type=std_logic lab=T1_B}
C {devices/lab_pin.sym} 1420 300 0 1 {name=l56 sig_type=std_logic lab=LOAD1}
C {devices/lab_pin.sym} 1420 360 0 1 {name=l57 sig_type=std_logic lab=RAMP}
C {devices/lab_pin.sym} 1420 330 0 1 {name=l58 sig_type=std_logic lab=VDD}
T {same width as its NMOS, carries the upper part of the ramp} 1490 320 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1400 440 0 0 {name=C1_0
model=cap_cmim
w=2.8u
l=2.8u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 1400 410 0 0 {name=l59 sig_type=std_logic lab=LOAD1}
C {devices/lab_pin.sym} 1400 470 0 0 {name=l60 sig_type=std_logic lab=VSS}
T {2.8u square, about 12 fF: one load unit} 1490 430 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1400 550 0 0 {name=C1_1
model=cap_cmim
w=2.8u
l=2.8u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 1400 520 0 0 {name=l61 sig_type=std_logic lab=LOAD1}
C {devices/lab_pin.sym} 1400 580 0 0 {name=l62 sig_type=std_logic lab=VSS}
T {one load unit, repeated for the binary weight} 1490 540 0 0 0.15 0.15 {}
T {code bit 2} 2040 -90 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 0 0 0 {name=MPT2B
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l63 sig_type=std_logic lab=T2}
C {devices/lab_pin.sym} 2120 -30 0 1 {name=l64 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2120 30 0 1 {name=l65 sig_type=std_logic lab=T2_B}
C {devices/lab_pin.sym} 2120 0 0 1 {name=l66 sig_type=std_logic lab=VDD}
T {static code, minimum size} 2190 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 110 0 0 {name=MNT2B
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2080 110 0 0 {name=l67 sig_type=std_logic lab=T2}
C {devices/lab_pin.sym} 2120 80 0 1 {name=l68 sig_type=std_logic lab=T2_B}
C {devices/lab_pin.sym} 2120 140 0 1 {name=l69 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2120 110 0 1 {name=l70 sig_type=std_logic lab=VSS}
T {static, minimum size} 2190 100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 220 0 0 {name=MNSW2
l=0.13u
w=1.6u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2080 220 0 0 {name=l71 sig_type=std_logic lab=T2}
C {devices/lab_pin.sym} 2120 190 0 1 {name=l72 sig_type=std_logic lab=RAMP}
C {devices/lab_pin.sym} 2120 250 0 1 {name=l73 sig_type=std_logic lab=LOAD2}
C {devices/lab_pin.sym} 2120 220 0 1 {name=l74 sig_type=std_logic lab=VSS}
T {W 1.6u: 0.4u of switch per load unit, so every unit lags the ramp alike} 2190 210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 330 0 0 {name=MPSW2
l=0.13u
w=1.6u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2080 330 0 0 {name=l75 sig_type=std_logic lab=T2_B}
C {devices/lab_pin.sym} 2120 300 0 1 {name=l76 sig_type=std_logic lab=LOAD2}
C {devices/lab_pin.sym} 2120 360 0 1 {name=l77 sig_type=std_logic lab=RAMP}
C {devices/lab_pin.sym} 2120 330 0 1 {name=l78 sig_type=std_logic lab=VDD}
T {same width as its NMOS, carries the upper part of the ramp} 2190 320 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2100 440 0 0 {name=C2_0
model=cap_cmim
w=2.8u
l=2.8u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 2100 410 0 0 {name=l79 sig_type=std_logic lab=LOAD2}
C {devices/lab_pin.sym} 2100 470 0 0 {name=l80 sig_type=std_logic lab=VSS}
T {2.8u square, about 12 fF: one load unit} 2190 430 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2100 550 0 0 {name=C2_1
model=cap_cmim
w=2.8u
l=2.8u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 2100 520 0 0 {name=l81 sig_type=std_logic lab=LOAD2}
C {devices/lab_pin.sym} 2100 580 0 0 {name=l82 sig_type=std_logic lab=VSS}
T {one load unit, repeated for the binary weight} 2190 540 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2100 660 0 0 {name=C2_2
model=cap_cmim
w=2.8u
l=2.8u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 2100 630 0 0 {name=l83 sig_type=std_logic lab=LOAD2}
C {devices/lab_pin.sym} 2100 690 0 0 {name=l84 sig_type=std_logic lab=VSS}
T {one load unit, repeated for the binary weight} 2190 650 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2100 770 0 0 {name=C2_3
model=cap_cmim
w=2.8u
l=2.8u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 2100 740 0 0 {name=l85 sig_type=std_logic lab=LOAD2}
C {devices/lab_pin.sym} 2100 800 0 0 {name=l86 sig_type=std_logic lab=VSS}
T {one load unit, repeated for the binary weight} 2190 760 0 0 0.15 0.15 {}
T {guard load, bypassed by EARLY} 2740 -90 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 0 0 0 {name=MPEB
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2780 0 0 0 {name=l87 sig_type=std_logic lab=EARLY}
C {devices/lab_pin.sym} 2820 -30 0 1 {name=l88 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2820 30 0 1 {name=l89 sig_type=std_logic lab=EARLY_B}
C {devices/lab_pin.sym} 2820 0 0 1 {name=l90 sig_type=std_logic lab=VDD}
T {static, minimum size} 2890 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 110 0 0 {name=MNEB
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2780 110 0 0 {name=l91 sig_type=std_logic lab=EARLY}
C {devices/lab_pin.sym} 2820 80 0 1 {name=l92 sig_type=std_logic lab=EARLY_B}
C {devices/lab_pin.sym} 2820 140 0 1 {name=l93 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2820 110 0 1 {name=l94 sig_type=std_logic lab=VSS}
T {static, minimum size} 2890 100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 220 0 0 {name=MNSWG
l=0.13u
w=2u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2780 220 0 0 {name=l95 sig_type=std_logic lab=EARLY_B}
C {devices/lab_pin.sym} 2820 190 0 1 {name=l96 sig_type=std_logic lab=RAMP}
C {devices/lab_pin.sym} 2820 250 0 1 {name=l97 sig_type=std_logic lab=GUARD}
C {devices/lab_pin.sym} 2820 220 0 1 {name=l98 sig_type=std_logic lab=VSS}
T {W 2u: same switch per unit as the code loads} 2890 210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 330 0 0 {name=MPSWG
l=0.13u
w=2u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2780 330 0 0 {name=l99 sig_type=std_logic lab=EARLY}
C {devices/lab_pin.sym} 2820 300 0 1 {name=l100 sig_type=std_logic lab=GUARD}
C {devices/lab_pin.sym} 2820 360 0 1 {name=l101 sig_type=std_logic lab=RAMP}
C {devices/lab_pin.sym} 2820 330 0 1 {name=l102 sig_type=std_logic lab=VDD}
T {same width as its NMOS, carries the upper part of the ramp} 2890 320 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2800 440 0 0 {name=CG_0
model=cap_cmim
w=2.8u
l=2.8u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 2800 410 0 0 {name=l103 sig_type=std_logic lab=GUARD}
C {devices/lab_pin.sym} 2800 470 0 0 {name=l104 sig_type=std_logic lab=VSS}
T {five units: guard of about 170 ps at ff_hot at every code} 2890 430 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2800 550 0 0 {name=CG_1
model=cap_cmim
w=2.8u
l=2.8u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 2800 520 0 0 {name=l105 sig_type=std_logic lab=GUARD}
C {devices/lab_pin.sym} 2800 580 0 0 {name=l106 sig_type=std_logic lab=VSS}
T {one load unit, repeated for the binary weight} 2890 540 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2800 660 0 0 {name=CG_2
model=cap_cmim
w=2.8u
l=2.8u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 2800 630 0 0 {name=l107 sig_type=std_logic lab=GUARD}
C {devices/lab_pin.sym} 2800 690 0 0 {name=l108 sig_type=std_logic lab=VSS}
T {one load unit, repeated for the binary weight} 2890 650 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2800 770 0 0 {name=CG_3
model=cap_cmim
w=2.8u
l=2.8u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 2800 740 0 0 {name=l109 sig_type=std_logic lab=GUARD}
C {devices/lab_pin.sym} 2800 800 0 0 {name=l110 sig_type=std_logic lab=VSS}
T {one load unit, repeated for the binary weight} 2890 760 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2800 880 0 0 {name=CG_4
model=cap_cmim
w=2.8u
l=2.8u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 2800 850 0 0 {name=l111 sig_type=std_logic lab=GUARD}
C {devices/lab_pin.sym} 2800 910 0 0 {name=l112 sig_type=std_logic lab=VSS}
T {one load unit, repeated for the binary weight} 2890 870 0 0 0.15 0.15 {}
T {detector and output} 3440 -90 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 0 0 0 {name=MPA
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3480 0 0 0 {name=l113 sig_type=std_logic lab=RAMP}
C {devices/lab_pin.sym} 3520 -30 0 1 {name=l114 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3520 30 0 1 {name=l115 sig_type=std_logic lab=FIRED}
C {devices/lab_pin.sym} 3520 0 0 1 {name=l116 sig_type=std_logic lab=VDD}
T {skewed high, trips early in the ramp} 3590 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 110 0 0 {name=MNA
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3480 110 0 0 {name=l117 sig_type=std_logic lab=RAMP}
C {devices/lab_pin.sym} 3520 80 0 1 {name=l118 sig_type=std_logic lab=FIRED}
C {devices/lab_pin.sym} 3520 140 0 1 {name=l119 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3520 110 0 1 {name=l120 sig_type=std_logic lab=VSS}
T {W 0.4u: weak, keeps the detector trip high} 3590 100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 220 0 0 {name=MPB
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3480 220 0 0 {name=l121 sig_type=std_logic lab=FIRED}
C {devices/lab_pin.sym} 3520 190 0 1 {name=l122 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3520 250 0 1 {name=l123 sig_type=std_logic lab=FIRED_B}
C {devices/lab_pin.sym} 3520 220 0 1 {name=l124 sig_type=std_logic lab=VDD}
T {W 0.6u: FIRED_B rises only in the reset} 3590 210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 330 0 0 {name=MNB
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3480 330 0 0 {name=l125 sig_type=std_logic lab=FIRED}
C {devices/lab_pin.sym} 3520 300 0 1 {name=l126 sig_type=std_logic lab=FIRED_B}
C {devices/lab_pin.sym} 3520 360 0 1 {name=l127 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3520 330 0 1 {name=l128 sig_type=std_logic lab=VSS}
T {W 2u: the falling edge drives the output PMOS} 3590 320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 440 0 0 {name=MPC
l=0.13u
w=6u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3480 440 0 0 {name=l129 sig_type=std_logic lab=FIRED_B}
C {devices/lab_pin.sym} 3520 410 0 1 {name=l130 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3520 470 0 1 {name=l131 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 3520 440 0 1 {name=l132 sig_type=std_logic lab=VDD}
T {W 6u: DONE input of timing_control, about 15 fF, in about 30 ps} 3590 430 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 550 0 0 {name=MNC
l=0.13u
w=1u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3480 550 0 0 {name=l133 sig_type=std_logic lab=FIRED_B}
C {devices/lab_pin.sym} 3520 520 0 1 {name=l134 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 3520 580 0 1 {name=l135 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3520 550 0 1 {name=l136 sig_type=std_logic lab=VSS}
T {W 1u: OUT falls only in the reset} 3590 540 0 0 0.15 0.15 {}
T {stale FIRE lockout} 4240 -90 0 0 0.3 0.3 {}
T {The ramp discharges only once FIRE has been low in this cycle. At ss_cold the replica's FIRE can still} 4240 -60 0 0 0.15 0.15 {}
T {be high from the last search at the next edge, which would cut off the new search at once.} 4240 -40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4300 0 0 0 {name=MPFB
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 4280 0 0 0 {name=l501 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 4320 -30 0 1 {name=l502 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 4320 30 0 1 {name=l503 sig_type=std_logic lab=FIRE_B}
C {devices/lab_pin.sym} 4320 0 0 1 {name=l504 sig_type=std_logic lab=VDD}
T {minimum size} 4390 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4300 110 0 0 {name=MNFB
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 4280 110 0 0 {name=l505 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 4320 80 0 1 {name=l506 sig_type=std_logic lab=FIRE_B}
C {devices/lab_pin.sym} 4320 140 0 1 {name=l507 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4320 110 0 1 {name=l508 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4300 220 0 0 {name=MPAR1
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 4280 220 0 0 {name=l509 sig_type=std_logic lab=LE}
C {devices/lab_pin.sym} 4320 190 0 1 {name=l510 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 4320 250 0 1 {name=l511 sig_type=std_logic lab=ARMP}
C {devices/lab_pin.sym} 4320 220 0 1 {name=l512 sig_type=std_logic lab=VDD}
T {ARM is reset while LE is high and set when FIRE is low after that} 4390 210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4300 330 0 0 {name=MPAR2
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 4280 330 0 0 {name=l513 sig_type=std_logic lab=ARM_B}
C {devices/lab_pin.sym} 4320 300 0 1 {name=l514 sig_type=std_logic lab=ARMP}
C {devices/lab_pin.sym} 4320 360 0 1 {name=l515 sig_type=std_logic lab=ARM}
C {devices/lab_pin.sym} 4320 330 0 1 {name=l516 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 4300 440 0 0 {name=MNAR1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 4280 440 0 0 {name=l517 sig_type=std_logic lab=LE}
C {devices/lab_pin.sym} 4320 410 0 1 {name=l518 sig_type=std_logic lab=ARM}
C {devices/lab_pin.sym} 4320 470 0 1 {name=l519 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4320 440 0 1 {name=l520 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4300 550 0 0 {name=MNAR2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 4280 550 0 0 {name=l521 sig_type=std_logic lab=ARM_B}
C {devices/lab_pin.sym} 4320 520 0 1 {name=l522 sig_type=std_logic lab=ARM}
C {devices/lab_pin.sym} 4320 580 0 1 {name=l523 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4320 550 0 1 {name=l524 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 5000 220 0 0 {name=MPAB1
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 4980 220 0 0 {name=l525 sig_type=std_logic lab=FIRE_B}
C {devices/lab_pin.sym} 5020 190 0 1 {name=l526 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 5020 250 0 1 {name=l527 sig_type=std_logic lab=ARMBP}
C {devices/lab_pin.sym} 5020 220 0 1 {name=l528 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 5000 330 0 0 {name=MPAB2
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 4980 330 0 0 {name=l529 sig_type=std_logic lab=ARM}
C {devices/lab_pin.sym} 5020 300 0 1 {name=l530 sig_type=std_logic lab=ARMBP}
C {devices/lab_pin.sym} 5020 360 0 1 {name=l531 sig_type=std_logic lab=ARM_B}
C {devices/lab_pin.sym} 5020 330 0 1 {name=l532 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 5000 440 0 0 {name=MNAB1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 4980 440 0 0 {name=l533 sig_type=std_logic lab=FIRE_B}
C {devices/lab_pin.sym} 5020 410 0 1 {name=l534 sig_type=std_logic lab=ARM_B}
C {devices/lab_pin.sym} 5020 470 0 1 {name=l535 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 5020 440 0 1 {name=l536 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 5000 550 0 0 {name=MNAB2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 4980 550 0 0 {name=l537 sig_type=std_logic lab=ARM}
C {devices/lab_pin.sym} 5020 520 0 1 {name=l538 sig_type=std_logic lab=ARM_B}
C {devices/lab_pin.sym} 5020 580 0 1 {name=l539 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 5020 550 0 1 {name=l540 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4300 700 0 0 {name=MARM
l=0.13u
w=6u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 4280 700 0 0 {name=l541 sig_type=std_logic lab=ARM}
C {devices/lab_pin.sym} 4320 670 0 1 {name=l542 sig_type=std_logic lab=ARMD}
C {devices/lab_pin.sym} 4320 730 0 1 {name=l543 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 4320 700 0 1 {name=l544 sig_type=std_logic lab=VSS}
T {W 6u: in series with the switch; at 2u it took 13% of the ramp current} 4390 690 0 0 0.15 0.15 {}
