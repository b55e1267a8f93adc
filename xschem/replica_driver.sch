v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -200 0 0 {name=p1 lab=PRE_N}
C {devices/ipin.sym} -400 -170 0 0 {name=p2 lab=SE}
C {devices/iopin.sym} -400 -140 0 0 {name=p3 lab=RSL}
C {devices/iopin.sym} -400 -110 0 0 {name=p4 lab=DL1}
C {devices/iopin.sym} -400 -80 0 0 {name=p5 lab=DL2}
C {devices/iopin.sym} -400 -50 0 0 {name=p6 lab=DL3}
C {devices/iopin.sym} -400 -20 0 0 {name=p7 lab=DL4}
C {devices/iopin.sym} -400 10 0 0 {name=p8 lab=DL5}
C {devices/iopin.sym} -400 40 0 0 {name=p9 lab=DL6}
C {devices/iopin.sym} -400 70 0 0 {name=p10 lab=DL7}
C {devices/iopin.sym} -400 100 0 0 {name=p11 lab=DL8}
C {devices/iopin.sym} -400 130 0 0 {name=p12 lab=DL9}
C {devices/iopin.sym} -400 160 0 0 {name=p13 lab=DL10}
C {devices/iopin.sym} -400 190 0 0 {name=p14 lab=DL11}
C {devices/iopin.sym} -400 220 0 0 {name=p15 lab=DL12}
C {devices/iopin.sym} -400 250 0 0 {name=p16 lab=DL13}
C {devices/iopin.sym} -400 280 0 0 {name=p17 lab=DL14}
C {devices/iopin.sym} -400 310 0 0 {name=p18 lab=DL15}
C {devices/iopin.sym} -400 340 0 0 {name=p19 lab=VDD}
C {devices/iopin.sym} -400 370 0 0 {name=p20 lab=VSS}
T {replica search line} -60 -90 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=Mprecharge_rsl
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 30 2 0 {name=l1 lab=RSL}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=PRE_N}
C {devices/lab_pin.sym} 20 -30 2 0 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 20 0 2 0 {name=l4 lab=VDD}
T {W 0.15u: smallest device, near 1/16 of 1.5u} 90 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 110 0 0 {name=Mp_search_n
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 140 2 0 {name=l5 lab=search_n}
C {devices/lab_pin.sym} -20 110 0 0 {name=l6 lab=SE}
C {devices/lab_pin.sym} 20 80 2 0 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 20 110 2 0 {name=l8 lab=VDD}
T {the column's SE buffer, same delay} 90 100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 220 0 0 {name=Mn_search_n
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 190 2 0 {name=l9 lab=search_n}
C {devices/lab_pin.sym} -20 220 0 0 {name=l10 lab=SE}
C {devices/lab_pin.sym} 20 250 2 0 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 20 220 2 0 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 330 0 0 {name=Mp_search
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 360 2 0 {name=l13 lab=search}
C {devices/lab_pin.sym} -20 330 0 0 {name=l14 lab=search_n}
C {devices/lab_pin.sym} 20 300 2 0 {name=l15 lab=VDD}
C {devices/lab_pin.sym} 20 330 2 0 {name=l16 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 440 0 0 {name=Mn_search
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 410 2 0 {name=l17 lab=search}
C {devices/lab_pin.sym} -20 440 0 0 {name=l18 lab=search_n}
C {devices/lab_pin.sym} 20 470 2 0 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 20 440 2 0 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 550 0 0 {name=Mkey_rsl
l=0.13u
w=0.6u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 520 2 0 {name=l21 lab=RSL}
C {devices/lab_pin.sym} -20 550 0 0 {name=l22 lab=VDD}
C {devices/lab_pin.sym} 20 580 2 0 {name=l23 lab=tail}
C {devices/lab_pin.sym} 20 550 2 0 {name=l24 lab=VSS}
T {W 0.6u: 1/16 of the column's key device, always on} 90 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 660 0 0 {name=Mtail_rsl
l=0.13u
w=0.6u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 630 2 0 {name=l25 lab=tail}
C {devices/lab_pin.sym} -20 660 0 0 {name=l26 lab=search}
C {devices/lab_pin.sym} 20 690 2 0 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 20 660 2 0 {name=l28 lab=VSS}
T {1/16 of the column's tail} 90 650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 770 0 0 {name=Mwrite_up_copy
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 800 2 0 {name=l29 lab=RSL}
C {devices/lab_pin.sym} -20 770 0 0 {name=l30 lab=VDD}
C {devices/lab_pin.sym} 20 740 2 0 {name=l31 lab=VDD}
C {devices/lab_pin.sym} 20 770 2 0 {name=l32 lab=VDD}
T {off, 1/16 of the write PMOS: copies its junction on the line} 90 760 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 880 0 0 {name=Mwrite_down_copy
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 850 2 0 {name=l33 lab=RSL}
C {devices/lab_pin.sym} -20 880 0 0 {name=l34 lab=VSS}
C {devices/lab_pin.sym} 20 910 2 0 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 20 880 2 0 {name=l36 lab=VSS}
T {off, 1/16 of the write NMOS} 90 870 0 0 0.15 0.15 {}
C {devices/capa.sym} 0 990 0 0 {name=Cwire_rsl
m=1
value=0.75f}
C {devices/lab_pin.sym} 0 960 0 0 {name=l37 lab=RSL}
C {devices/lab_pin.sym} 0 1020 0 0 {name=l38 lab=VSS}
T {wire estimate, 1/16 of a line's 12 fF} 90 980 0 0 0.15 0.15 {}
T {dummy lines} 640 -90 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 0 0 0 {name=Mprecharge_dl1
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 720 30 2 0 {name=l39 lab=DL1}
C {devices/lab_pin.sym} 680 0 0 0 {name=l40 lab=PRE_N}
C {devices/lab_pin.sym} 720 -30 2 0 {name=l41 lab=VDD}
C {devices/lab_pin.sym} 720 0 2 0 {name=l42 lab=VDD}
T {same precharge as a column} 790 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 700 110 0 0 {name=Cline_dl1
model=cap_cmim
w=8u
l=8u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 700 80 0 0 {name=l43 lab=DL1}
C {devices/lab_pin.sym} 700 140 0 0 {name=l44 lab=VSS}
T {97 fF: a real line with its cells, wire, column driver and sense amplifier, less the precharge and the replica cell} 790 100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 220 0 0 {name=Mprecharge_dl2
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 720 250 2 0 {name=l45 lab=DL2}
C {devices/lab_pin.sym} 680 220 0 0 {name=l46 lab=PRE_N}
C {devices/lab_pin.sym} 720 190 2 0 {name=l47 lab=VDD}
C {devices/lab_pin.sym} 720 220 2 0 {name=l48 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 700 330 0 0 {name=Cline_dl2
model=cap_cmim
w=8u
l=8u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 700 300 0 0 {name=l49 lab=DL2}
C {devices/lab_pin.sym} 700 360 0 0 {name=l50 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 440 0 0 {name=Mprecharge_dl3
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 720 470 2 0 {name=l51 lab=DL3}
C {devices/lab_pin.sym} 680 440 0 0 {name=l52 lab=PRE_N}
C {devices/lab_pin.sym} 720 410 2 0 {name=l53 lab=VDD}
C {devices/lab_pin.sym} 720 440 2 0 {name=l54 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 700 550 0 0 {name=Cline_dl3
model=cap_cmim
w=8u
l=8u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 700 520 0 0 {name=l55 lab=DL3}
C {devices/lab_pin.sym} 700 580 0 0 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 660 0 0 {name=Mprecharge_dl4
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 720 690 2 0 {name=l57 lab=DL4}
C {devices/lab_pin.sym} 680 660 0 0 {name=l58 lab=PRE_N}
C {devices/lab_pin.sym} 720 630 2 0 {name=l59 lab=VDD}
C {devices/lab_pin.sym} 720 660 2 0 {name=l60 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 700 770 0 0 {name=Cline_dl4
model=cap_cmim
w=8u
l=8u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 700 740 0 0 {name=l61 lab=DL4}
C {devices/lab_pin.sym} 700 800 0 0 {name=l62 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 880 0 0 {name=Mprecharge_dl5
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 720 910 2 0 {name=l63 lab=DL5}
C {devices/lab_pin.sym} 680 880 0 0 {name=l64 lab=PRE_N}
C {devices/lab_pin.sym} 720 850 2 0 {name=l65 lab=VDD}
C {devices/lab_pin.sym} 720 880 2 0 {name=l66 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 700 990 0 0 {name=Cline_dl5
model=cap_cmim
w=8u
l=8u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 700 960 0 0 {name=l67 lab=DL5}
C {devices/lab_pin.sym} 700 1020 0 0 {name=l68 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1100 0 0 {name=Mprecharge_dl6
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 720 1130 2 0 {name=l69 lab=DL6}
C {devices/lab_pin.sym} 680 1100 0 0 {name=l70 lab=PRE_N}
C {devices/lab_pin.sym} 720 1070 2 0 {name=l71 lab=VDD}
C {devices/lab_pin.sym} 720 1100 2 0 {name=l72 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 700 1210 0 0 {name=Cline_dl6
model=cap_cmim
w=8u
l=8u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 700 1180 0 0 {name=l73 lab=DL6}
C {devices/lab_pin.sym} 700 1240 0 0 {name=l74 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1320 0 0 {name=Mprecharge_dl7
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 720 1350 2 0 {name=l75 lab=DL7}
C {devices/lab_pin.sym} 680 1320 0 0 {name=l76 lab=PRE_N}
C {devices/lab_pin.sym} 720 1290 2 0 {name=l77 lab=VDD}
C {devices/lab_pin.sym} 720 1320 2 0 {name=l78 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 700 1430 0 0 {name=Cline_dl7
model=cap_cmim
w=8u
l=8u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 700 1400 0 0 {name=l79 lab=DL7}
C {devices/lab_pin.sym} 700 1460 0 0 {name=l80 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1540 0 0 {name=Mprecharge_dl8
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 720 1570 2 0 {name=l81 lab=DL8}
C {devices/lab_pin.sym} 680 1540 0 0 {name=l82 lab=PRE_N}
C {devices/lab_pin.sym} 720 1510 2 0 {name=l83 lab=VDD}
C {devices/lab_pin.sym} 720 1540 2 0 {name=l84 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 1400 0 0 0 {name=Cline_dl8
model=cap_cmim
w=8u
l=8u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 1400 -30 0 0 {name=l85 lab=DL8}
C {devices/lab_pin.sym} 1400 30 0 0 {name=l86 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 110 0 0 {name=Mprecharge_dl9
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 140 2 0 {name=l87 lab=DL9}
C {devices/lab_pin.sym} 1380 110 0 0 {name=l88 lab=PRE_N}
C {devices/lab_pin.sym} 1420 80 2 0 {name=l89 lab=VDD}
C {devices/lab_pin.sym} 1420 110 2 0 {name=l90 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 1400 220 0 0 {name=Cline_dl9
model=cap_cmim
w=8u
l=8u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 1400 190 0 0 {name=l91 lab=DL9}
C {devices/lab_pin.sym} 1400 250 0 0 {name=l92 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 330 0 0 {name=Mprecharge_dl10
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 360 2 0 {name=l93 lab=DL10}
C {devices/lab_pin.sym} 1380 330 0 0 {name=l94 lab=PRE_N}
C {devices/lab_pin.sym} 1420 300 2 0 {name=l95 lab=VDD}
C {devices/lab_pin.sym} 1420 330 2 0 {name=l96 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 1400 440 0 0 {name=Cline_dl10
model=cap_cmim
w=8u
l=8u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 1400 410 0 0 {name=l97 lab=DL10}
C {devices/lab_pin.sym} 1400 470 0 0 {name=l98 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 550 0 0 {name=Mprecharge_dl11
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 580 2 0 {name=l99 lab=DL11}
C {devices/lab_pin.sym} 1380 550 0 0 {name=l100 lab=PRE_N}
C {devices/lab_pin.sym} 1420 520 2 0 {name=l101 lab=VDD}
C {devices/lab_pin.sym} 1420 550 2 0 {name=l102 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 1400 660 0 0 {name=Cline_dl11
model=cap_cmim
w=8u
l=8u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 1400 630 0 0 {name=l103 lab=DL11}
C {devices/lab_pin.sym} 1400 690 0 0 {name=l104 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 770 0 0 {name=Mprecharge_dl12
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 800 2 0 {name=l105 lab=DL12}
C {devices/lab_pin.sym} 1380 770 0 0 {name=l106 lab=PRE_N}
C {devices/lab_pin.sym} 1420 740 2 0 {name=l107 lab=VDD}
C {devices/lab_pin.sym} 1420 770 2 0 {name=l108 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 1400 880 0 0 {name=Cline_dl12
model=cap_cmim
w=8u
l=8u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 1400 850 0 0 {name=l109 lab=DL12}
C {devices/lab_pin.sym} 1400 910 0 0 {name=l110 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 990 0 0 {name=Mprecharge_dl13
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 1020 2 0 {name=l111 lab=DL13}
C {devices/lab_pin.sym} 1380 990 0 0 {name=l112 lab=PRE_N}
C {devices/lab_pin.sym} 1420 960 2 0 {name=l113 lab=VDD}
C {devices/lab_pin.sym} 1420 990 2 0 {name=l114 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 1400 1100 0 0 {name=Cline_dl13
model=cap_cmim
w=8u
l=8u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 1400 1070 0 0 {name=l115 lab=DL13}
C {devices/lab_pin.sym} 1400 1130 0 0 {name=l116 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1210 0 0 {name=Mprecharge_dl14
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 1240 2 0 {name=l117 lab=DL14}
C {devices/lab_pin.sym} 1380 1210 0 0 {name=l118 lab=PRE_N}
C {devices/lab_pin.sym} 1420 1180 2 0 {name=l119 lab=VDD}
C {devices/lab_pin.sym} 1420 1210 2 0 {name=l120 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 1400 1320 0 0 {name=Cline_dl14
model=cap_cmim
w=8u
l=8u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 1400 1290 0 0 {name=l121 lab=DL14}
C {devices/lab_pin.sym} 1400 1350 0 0 {name=l122 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1430 0 0 {name=Mprecharge_dl15
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 1460 2 0 {name=l123 lab=DL15}
C {devices/lab_pin.sym} 1380 1430 0 0 {name=l124 lab=PRE_N}
C {devices/lab_pin.sym} 1420 1400 2 0 {name=l125 lab=VDD}
C {devices/lab_pin.sym} 1420 1430 2 0 {name=l126 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 1400 1540 0 0 {name=Cline_dl15
model=cap_cmim
w=8u
l=8u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 1400 1510 0 0 {name=l127 lab=DL15}
C {devices/lab_pin.sym} 1400 1570 0 0 {name=l128 lab=VSS}
