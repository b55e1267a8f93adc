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
C {sg13g2_pr/sg13_lv_pmos.sym} 0 60 0 0 {name=MPRE
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 60 0 0 {name=l1 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 20 30 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 90 0 1 {name=l3 sig_type=std_logic lab=RAMP}
C {devices/lab_pin.sym} 20 60 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {W 1u: recharges the ramp and its loads while FIRE is low} 90 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 170 0 0 {name=MIN
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 170 0 0 {name=l5 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 20 140 0 1 {name=l6 sig_type=std_logic lab=RAMP}
C {devices/lab_pin.sym} 20 200 0 1 {name=l7 sig_type=std_logic lab=ARMD}
C {devices/lab_pin.sym} 20 170 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {W 1.5u: switch only, the starve device sets the current} 90 160 0 0 0.15 0.15 {}
T {the ramp also resets when LE rises, without waiting for FIRE to fall} -60 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 280 0 0 {name=MPRUN
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 280 0 0 {name=l9 sig_type=std_logic lab=RUN}
C {devices/lab_pin.sym} 20 250 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 310 0 1 {name=l11 sig_type=std_logic lab=RAMP}
C {devices/lab_pin.sym} 20 280 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {W 1.5u: the ramp and its loads back up within about 0.3 ns at ss_cold} 90 270 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 390 0 0 {name=MPLE
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 390 0 0 {name=l13 sig_type=std_logic lab=LE}
C {devices/lab_pin.sym} 20 360 0 1 {name=l14 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 420 0 1 {name=l15 sig_type=std_logic lab=RUN}
C {devices/lab_pin.sym} 20 390 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {small: one more gate on LE} 90 380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=MNLE
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 500 0 0 {name=l17 sig_type=std_logic lab=LE}
C {devices/lab_pin.sym} 20 470 0 1 {name=l18 sig_type=std_logic lab=RUN}
C {devices/lab_pin.sym} 20 530 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 500 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 610 0 0 {name=MSTV
l=0.4u
w=0.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 610 0 0 {name=l21 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 580 0 1 {name=l22 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 20 640 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 610 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {gate at VDD, L 0.4u: ramp current for about 45 ps a code step at tt, never off} 90 600 0 0 0.15 0.15 {}
T {code bit 0} 580 -90 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 60 0 0 {name=MPT0B
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 60 0 0 {name=l25 sig_type=std_logic lab=T0}
C {devices/lab_pin.sym} 660 30 0 1 {name=l26 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 660 90 0 1 {name=l27 sig_type=std_logic lab=T0_B}
C {devices/lab_pin.sym} 660 60 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {static code, minimum size} 730 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 170 0 0 {name=MNT0B
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 170 0 0 {name=l29 sig_type=std_logic lab=T0}
C {devices/lab_pin.sym} 660 140 0 1 {name=l30 sig_type=std_logic lab=T0_B}
C {devices/lab_pin.sym} 660 200 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 660 170 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {static, minimum size} 730 160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 280 0 0 {name=MNSW0
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 280 0 0 {name=l33 sig_type=std_logic lab=T0}
C {devices/lab_pin.sym} 660 250 0 1 {name=l34 sig_type=std_logic lab=RAMP}
C {devices/lab_pin.sym} 660 310 0 1 {name=l35 sig_type=std_logic lab=LOAD0}
C {devices/lab_pin.sym} 660 280 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {W 0.3u: 0.3u of switch per load unit, so every unit lags the ramp alike} 730 270 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 390 0 0 {name=MPSW0
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 390 0 0 {name=l37 sig_type=std_logic lab=T0_B}
C {devices/lab_pin.sym} 660 360 0 1 {name=l38 sig_type=std_logic lab=LOAD0}
C {devices/lab_pin.sym} 660 420 0 1 {name=l39 sig_type=std_logic lab=RAMP}
C {devices/lab_pin.sym} 660 390 0 1 {name=l40 sig_type=std_logic lab=VDD}
T {same width as its NMOS, carries the upper part of the ramp} 730 380 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 640 500 0 0 {name=C0_0
model=cap_cmim
w=2.8u
l=2.8u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 640 470 0 0 {name=l41 sig_type=std_logic lab=LOAD0}
C {devices/lab_pin.sym} 640 530 0 0 {name=l42 sig_type=std_logic lab=VSS}
T {2.8u square, about 12 fF: one load unit} 730 490 0 0 0.15 0.15 {}
T {code bit 1} 1220 -90 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 60 0 0 {name=MPT1B
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1260 60 0 0 {name=l43 sig_type=std_logic lab=T1}
C {devices/lab_pin.sym} 1300 30 0 1 {name=l44 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1300 90 0 1 {name=l45 sig_type=std_logic lab=T1_B}
C {devices/lab_pin.sym} 1300 60 0 1 {name=l46 sig_type=std_logic lab=VDD}
T {static code, minimum size} 1370 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 170 0 0 {name=MNT1B
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1260 170 0 0 {name=l47 sig_type=std_logic lab=T1}
C {devices/lab_pin.sym} 1300 140 0 1 {name=l48 sig_type=std_logic lab=T1_B}
C {devices/lab_pin.sym} 1300 200 0 1 {name=l49 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1300 170 0 1 {name=l50 sig_type=std_logic lab=VSS}
T {static, minimum size} 1370 160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 280 0 0 {name=MNSW1
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1260 280 0 0 {name=l51 sig_type=std_logic lab=T1}
C {devices/lab_pin.sym} 1300 250 0 1 {name=l52 sig_type=std_logic lab=RAMP}
C {devices/lab_pin.sym} 1300 310 0 1 {name=l53 sig_type=std_logic lab=LOAD1}
C {devices/lab_pin.sym} 1300 280 0 1 {name=l54 sig_type=std_logic lab=VSS}
T {W 0.6u: 0.3u of switch per load unit} 1370 270 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 390 0 0 {name=MPSW1
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1260 390 0 0 {name=l55 sig_type=std_logic lab=T1_B}
C {devices/lab_pin.sym} 1300 360 0 1 {name=l56 sig_type=std_logic lab=LOAD1}
C {devices/lab_pin.sym} 1300 420 0 1 {name=l57 sig_type=std_logic lab=RAMP}
C {devices/lab_pin.sym} 1300 390 0 1 {name=l58 sig_type=std_logic lab=VDD}
T {same width as its NMOS} 1370 380 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1280 500 0 0 {name=C1_0
model=cap_cmim
w=2.8u
l=2.8u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 1280 470 0 0 {name=l59 sig_type=std_logic lab=LOAD1}
C {devices/lab_pin.sym} 1280 530 0 0 {name=l60 sig_type=std_logic lab=VSS}
T {one load unit, repeated for the binary weight} 1370 490 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1280 610 0 0 {name=C1_1
model=cap_cmim
w=2.8u
l=2.8u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 1280 580 0 0 {name=l61 sig_type=std_logic lab=LOAD1}
C {devices/lab_pin.sym} 1280 640 0 0 {name=l62 sig_type=std_logic lab=VSS}
T {one load unit, repeated for the binary weight} 1370 600 0 0 0.15 0.15 {}
T {code bit 2} 1860 -90 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 60 0 0 {name=MPT2B
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1900 60 0 0 {name=l63 sig_type=std_logic lab=T2}
C {devices/lab_pin.sym} 1940 30 0 1 {name=l64 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1940 90 0 1 {name=l65 sig_type=std_logic lab=T2_B}
C {devices/lab_pin.sym} 1940 60 0 1 {name=l66 sig_type=std_logic lab=VDD}
T {static code, minimum size} 2010 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 170 0 0 {name=MNT2B
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1900 170 0 0 {name=l67 sig_type=std_logic lab=T2}
C {devices/lab_pin.sym} 1940 140 0 1 {name=l68 sig_type=std_logic lab=T2_B}
C {devices/lab_pin.sym} 1940 200 0 1 {name=l69 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1940 170 0 1 {name=l70 sig_type=std_logic lab=VSS}
T {static, minimum size} 2010 160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 280 0 0 {name=MNSW2
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1900 280 0 0 {name=l71 sig_type=std_logic lab=T2}
C {devices/lab_pin.sym} 1940 250 0 1 {name=l72 sig_type=std_logic lab=RAMP}
C {devices/lab_pin.sym} 1940 310 0 1 {name=l73 sig_type=std_logic lab=LOAD2}
C {devices/lab_pin.sym} 1940 280 0 1 {name=l74 sig_type=std_logic lab=VSS}
T {W 1.2u: 0.3u of switch per load unit} 2010 270 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 390 0 0 {name=MPSW2
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1900 390 0 0 {name=l75 sig_type=std_logic lab=T2_B}
C {devices/lab_pin.sym} 1940 360 0 1 {name=l76 sig_type=std_logic lab=LOAD2}
C {devices/lab_pin.sym} 1940 420 0 1 {name=l77 sig_type=std_logic lab=RAMP}
C {devices/lab_pin.sym} 1940 390 0 1 {name=l78 sig_type=std_logic lab=VDD}
T {same width as its NMOS} 2010 380 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1920 500 0 0 {name=C2_0
model=cap_cmim
w=2.8u
l=2.8u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 1920 470 0 0 {name=l79 sig_type=std_logic lab=LOAD2}
C {devices/lab_pin.sym} 1920 530 0 0 {name=l80 sig_type=std_logic lab=VSS}
T {one load unit, repeated for the binary weight} 2010 490 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1920 610 0 0 {name=C2_1
model=cap_cmim
w=2.8u
l=2.8u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 1920 580 0 0 {name=l81 sig_type=std_logic lab=LOAD2}
C {devices/lab_pin.sym} 1920 640 0 0 {name=l82 sig_type=std_logic lab=VSS}
T {one load unit, repeated for the binary weight} 2010 600 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1920 720 0 0 {name=C2_2
model=cap_cmim
w=2.8u
l=2.8u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 1920 690 0 0 {name=l83 sig_type=std_logic lab=LOAD2}
C {devices/lab_pin.sym} 1920 750 0 0 {name=l84 sig_type=std_logic lab=VSS}
T {one load unit, repeated for the binary weight} 2010 710 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1920 830 0 0 {name=C2_3
model=cap_cmim
w=2.8u
l=2.8u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 1920 800 0 0 {name=l85 sig_type=std_logic lab=LOAD2}
C {devices/lab_pin.sym} 1920 860 0 0 {name=l86 sig_type=std_logic lab=VSS}
T {one load unit, repeated for the binary weight} 2010 820 0 0 0.15 0.15 {}
T {guard load, bypassed by EARLY} 2500 -90 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2560 60 0 0 {name=MPEB
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2540 60 0 0 {name=l87 sig_type=std_logic lab=EARLY}
C {devices/lab_pin.sym} 2580 30 0 1 {name=l88 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2580 90 0 1 {name=l89 sig_type=std_logic lab=EARLY_B}
C {devices/lab_pin.sym} 2580 60 0 1 {name=l90 sig_type=std_logic lab=VDD}
T {static, minimum size} 2650 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2560 170 0 0 {name=MNEB
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2540 170 0 0 {name=l91 sig_type=std_logic lab=EARLY}
C {devices/lab_pin.sym} 2580 140 0 1 {name=l92 sig_type=std_logic lab=EARLY_B}
C {devices/lab_pin.sym} 2580 200 0 1 {name=l93 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2580 170 0 1 {name=l94 sig_type=std_logic lab=VSS}
T {static, minimum size} 2650 160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2560 280 0 0 {name=MNSWG
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2540 280 0 0 {name=l95 sig_type=std_logic lab=EARLY_B}
C {devices/lab_pin.sym} 2580 250 0 1 {name=l96 sig_type=std_logic lab=RAMP}
C {devices/lab_pin.sym} 2580 310 0 1 {name=l97 sig_type=std_logic lab=GUARD}
C {devices/lab_pin.sym} 2580 280 0 1 {name=l98 sig_type=std_logic lab=VSS}
T {W 1.5u: same switch per unit as the code loads} 2650 270 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2560 390 0 0 {name=MPSWG
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2540 390 0 0 {name=l99 sig_type=std_logic lab=EARLY}
C {devices/lab_pin.sym} 2580 360 0 1 {name=l100 sig_type=std_logic lab=GUARD}
C {devices/lab_pin.sym} 2580 420 0 1 {name=l101 sig_type=std_logic lab=RAMP}
C {devices/lab_pin.sym} 2580 390 0 1 {name=l102 sig_type=std_logic lab=VDD}
T {same width as its NMOS} 2650 380 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2560 500 0 0 {name=CG_0
model=cap_cmim
w=2.8u
l=2.8u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 2560 470 0 0 {name=l103 sig_type=std_logic lab=GUARD}
C {devices/lab_pin.sym} 2560 530 0 0 {name=l104 sig_type=std_logic lab=VSS}
T {five units: guard of at least 150 ps at ff_hot at every code} 2650 490 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2560 610 0 0 {name=CG_1
model=cap_cmim
w=2.8u
l=2.8u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 2560 580 0 0 {name=l105 sig_type=std_logic lab=GUARD}
C {devices/lab_pin.sym} 2560 640 0 0 {name=l106 sig_type=std_logic lab=VSS}
T {one load unit, repeated for the binary weight} 2650 600 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2560 720 0 0 {name=CG_2
model=cap_cmim
w=2.8u
l=2.8u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 2560 690 0 0 {name=l107 sig_type=std_logic lab=GUARD}
C {devices/lab_pin.sym} 2560 750 0 0 {name=l108 sig_type=std_logic lab=VSS}
T {one load unit, repeated for the binary weight} 2650 710 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2560 830 0 0 {name=CG_3
model=cap_cmim
w=2.8u
l=2.8u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 2560 800 0 0 {name=l109 sig_type=std_logic lab=GUARD}
C {devices/lab_pin.sym} 2560 860 0 0 {name=l110 sig_type=std_logic lab=VSS}
T {one load unit, repeated for the binary weight} 2650 820 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2560 940 0 0 {name=CG_4
model=cap_cmim
w=2.8u
l=2.8u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 2560 910 0 0 {name=l111 sig_type=std_logic lab=GUARD}
C {devices/lab_pin.sym} 2560 970 0 0 {name=l112 sig_type=std_logic lab=VSS}
T {one load unit, repeated for the binary weight} 2650 930 0 0 0.15 0.15 {}
T {detector and output} 3140 -90 0 0 0.3 0.3 {}
T {FIRED_B is a NAND with FIRE, so DONE falls two stages after FIRE does} 3140 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 140 0 0 {name=MPA
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3180 140 0 0 {name=l113 sig_type=std_logic lab=RAMP}
C {devices/lab_pin.sym} 3220 110 0 1 {name=l114 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3220 170 0 1 {name=l115 sig_type=std_logic lab=FIRED}
C {devices/lab_pin.sym} 3220 140 0 1 {name=l116 sig_type=std_logic lab=VDD}
T {skewed high, trips early in the ramp} 3290 130 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 250 0 0 {name=MNA
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3180 250 0 0 {name=l117 sig_type=std_logic lab=RAMP}
C {devices/lab_pin.sym} 3220 220 0 1 {name=l118 sig_type=std_logic lab=FIRED}
C {devices/lab_pin.sym} 3220 280 0 1 {name=l119 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3220 250 0 1 {name=l120 sig_type=std_logic lab=VSS}
T {W 0.4u: weak, keeps the detector trip high} 3290 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 360 0 0 {name=MPB
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3180 360 0 0 {name=l121 sig_type=std_logic lab=FIRED}
C {devices/lab_pin.sym} 3220 330 0 1 {name=l122 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3220 390 0 1 {name=l123 sig_type=std_logic lab=FIRED_B}
C {devices/lab_pin.sym} 3220 360 0 1 {name=l124 sig_type=std_logic lab=VDD}
T {NAND of FIRED and FIRE} 3290 350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 470 0 0 {name=MPB2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3180 470 0 0 {name=l125 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 3220 440 0 1 {name=l126 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3220 500 0 1 {name=l127 sig_type=std_logic lab=FIRED_B}
C {devices/lab_pin.sym} 3220 470 0 1 {name=l128 sig_type=std_logic lab=VDD}
T {W 1u: DONE falls soon after FIRE} 3290 460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 580 0 0 {name=MNB
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3180 580 0 0 {name=l129 sig_type=std_logic lab=FIRED}
C {devices/lab_pin.sym} 3220 550 0 1 {name=l130 sig_type=std_logic lab=FIRED_B}
C {devices/lab_pin.sym} 3220 610 0 1 {name=l131 sig_type=std_logic lab=NB_S}
C {devices/lab_pin.sym} 3220 580 0 1 {name=l132 sig_type=std_logic lab=VSS}
T {W 3u stack: the falling edge drives the output PMOS} 3290 570 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 690 0 0 {name=MNB2
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3180 690 0 0 {name=l133 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 3220 660 0 1 {name=l134 sig_type=std_logic lab=NB_S}
C {devices/lab_pin.sym} 3220 720 0 1 {name=l135 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3220 690 0 1 {name=l136 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 800 0 0 {name=MPC
l=0.13u
w=6u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3180 800 0 0 {name=l137 sig_type=std_logic lab=FIRED_B}
C {devices/lab_pin.sym} 3220 770 0 1 {name=l138 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3220 830 0 1 {name=l139 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 3220 800 0 1 {name=l140 sig_type=std_logic lab=VDD}
T {W 6u: DONE input of timing_control, about 20 fF, in about 30 ps} 3290 790 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 910 0 0 {name=MNC
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3180 910 0 0 {name=l141 sig_type=std_logic lab=FIRED_B}
C {devices/lab_pin.sym} 3220 880 0 1 {name=l142 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 3220 940 0 1 {name=l143 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3220 910 0 1 {name=l144 sig_type=std_logic lab=VSS}
T {W 1.5u: OUT falls only in the reset} 3290 900 0 0 0.15 0.15 {}
T {stale FIRE lockout} 3780 -90 0 0 0.3 0.3 {}
T {The ramp discharges only once FIRE has been low in this cycle. At ss_cold the replica's FIRE can still} 3780 -20 0 0 0.15 0.15 {}
T {be high from the last search at the next edge, which would cut off the new search at once.} 3780 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3840 200 0 0 {name=MPFB
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3820 200 0 0 {name=l145 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 3860 170 0 1 {name=l146 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3860 230 0 1 {name=l147 sig_type=std_logic lab=FIRE_B}
C {devices/lab_pin.sym} 3860 200 0 1 {name=l148 sig_type=std_logic lab=VDD}
T {minimum size} 3930 190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3840 310 0 0 {name=MNFB
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3820 310 0 0 {name=l149 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 3860 280 0 1 {name=l150 sig_type=std_logic lab=FIRE_B}
C {devices/lab_pin.sym} 3860 340 0 1 {name=l151 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3860 310 0 1 {name=l152 sig_type=std_logic lab=VSS}
T {minimum size} 3930 300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3840 420 0 0 {name=MPAR1
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3820 420 0 0 {name=l153 sig_type=std_logic lab=LE}
C {devices/lab_pin.sym} 3860 390 0 1 {name=l154 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3860 450 0 1 {name=l155 sig_type=std_logic lab=ARMP}
C {devices/lab_pin.sym} 3860 420 0 1 {name=l156 sig_type=std_logic lab=VDD}
T {ARM is reset while LE is high and set when FIRE is low after that} 3930 410 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3840 530 0 0 {name=MPAR2
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3820 530 0 0 {name=l157 sig_type=std_logic lab=ARM_B}
C {devices/lab_pin.sym} 3860 500 0 1 {name=l158 sig_type=std_logic lab=ARMP}
C {devices/lab_pin.sym} 3860 560 0 1 {name=l159 sig_type=std_logic lab=ARM}
C {devices/lab_pin.sym} 3860 530 0 1 {name=l160 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3840 640 0 0 {name=MNAR1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3820 640 0 0 {name=l161 sig_type=std_logic lab=LE}
C {devices/lab_pin.sym} 3860 610 0 1 {name=l162 sig_type=std_logic lab=ARM}
C {devices/lab_pin.sym} 3860 670 0 1 {name=l163 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3860 640 0 1 {name=l164 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3840 750 0 0 {name=MNAR2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3820 750 0 0 {name=l165 sig_type=std_logic lab=ARM_B}
C {devices/lab_pin.sym} 3860 720 0 1 {name=l166 sig_type=std_logic lab=ARM}
C {devices/lab_pin.sym} 3860 780 0 1 {name=l167 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3860 750 0 1 {name=l168 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3840 860 0 0 {name=MPAB1
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3820 860 0 0 {name=l169 sig_type=std_logic lab=FIRE_B}
C {devices/lab_pin.sym} 3860 830 0 1 {name=l170 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3860 890 0 1 {name=l171 sig_type=std_logic lab=ARMBP}
C {devices/lab_pin.sym} 3860 860 0 1 {name=l172 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3840 970 0 0 {name=MPAB2
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3820 970 0 0 {name=l173 sig_type=std_logic lab=ARM}
C {devices/lab_pin.sym} 3860 940 0 1 {name=l174 sig_type=std_logic lab=ARMBP}
C {devices/lab_pin.sym} 3860 1000 0 1 {name=l175 sig_type=std_logic lab=ARM_B}
C {devices/lab_pin.sym} 3860 970 0 1 {name=l176 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3840 1080 0 0 {name=MNAB1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3820 1080 0 0 {name=l177 sig_type=std_logic lab=FIRE_B}
C {devices/lab_pin.sym} 3860 1050 0 1 {name=l178 sig_type=std_logic lab=ARM_B}
C {devices/lab_pin.sym} 3860 1110 0 1 {name=l179 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3860 1080 0 1 {name=l180 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3840 1190 0 0 {name=MNAB2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3820 1190 0 0 {name=l181 sig_type=std_logic lab=ARM}
C {devices/lab_pin.sym} 3860 1160 0 1 {name=l182 sig_type=std_logic lab=ARM_B}
C {devices/lab_pin.sym} 3860 1220 0 1 {name=l183 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3860 1190 0 1 {name=l184 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3840 1300 0 0 {name=MARM
l=0.13u
w=6u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3820 1300 0 0 {name=l185 sig_type=std_logic lab=ARM}
C {devices/lab_pin.sym} 3860 1270 0 1 {name=l186 sig_type=std_logic lab=ARMD}
C {devices/lab_pin.sym} 3860 1330 0 1 {name=l187 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 3860 1300 0 1 {name=l188 sig_type=std_logic lab=VSS}
T {W 6u: in series with the switch; at 2u it took 13% of the ramp current} 3930 1290 0 0 0.15 0.15 {}
