v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -200 0 0 {name=p1 lab=A3}
C {devices/ipin.sym} -400 -170 0 0 {name=p2 lab=A2}
C {devices/ipin.sym} -400 -140 0 0 {name=p3 lab=A1}
C {devices/ipin.sym} -400 -110 0 0 {name=p4 lab=A0}
C {devices/ipin.sym} -400 -80 0 0 {name=p5 lab=CLK}
C {devices/opin.sym} -400 -50 0 0 {name=p6 lab=SEL15}
C {devices/opin.sym} -400 -20 0 0 {name=p7 lab=SEL14}
C {devices/opin.sym} -400 10 0 0 {name=p8 lab=SEL13}
C {devices/opin.sym} -400 40 0 0 {name=p9 lab=SEL12}
C {devices/opin.sym} -400 70 0 0 {name=p10 lab=SEL11}
C {devices/opin.sym} -400 100 0 0 {name=p11 lab=SEL10}
C {devices/opin.sym} -400 130 0 0 {name=p12 lab=SEL9}
C {devices/opin.sym} -400 160 0 0 {name=p13 lab=SEL8}
C {devices/opin.sym} -400 190 0 0 {name=p14 lab=SEL7}
C {devices/opin.sym} -400 220 0 0 {name=p15 lab=SEL6}
C {devices/opin.sym} -400 250 0 0 {name=p16 lab=SEL5}
C {devices/opin.sym} -400 280 0 0 {name=p17 lab=SEL4}
C {devices/opin.sym} -400 310 0 0 {name=p18 lab=SEL3}
C {devices/opin.sym} -400 340 0 0 {name=p19 lab=SEL2}
C {devices/opin.sym} -400 370 0 0 {name=p20 lab=SEL1}
C {devices/opin.sym} -400 400 0 0 {name=p21 lab=SEL0}
C {devices/iopin.sym} -400 430 0 0 {name=p22 lab=VDD}
C {devices/iopin.sym} -400 460 0 0 {name=p23 lab=VSS}
T {address latch} -60 -90 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=Mp_clk_n
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 30 2 0 {name=l1 lab=clk_n}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=CLK}
C {devices/lab_pin.sym} 20 -30 2 0 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 20 0 2 0 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 110 0 0 {name=Mn_clk_n
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 80 2 0 {name=l5 lab=clk_n}
C {devices/lab_pin.sym} -20 110 0 0 {name=l6 lab=CLK}
C {devices/lab_pin.sym} 20 140 2 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 20 110 2 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 220 0 0 {name=Mn_address0
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 190 2 0 {name=l9 lab=address0}
C {devices/lab_pin.sym} -20 220 0 0 {name=l10 lab=clk_n}
C {devices/lab_pin.sym} 20 250 2 0 {name=l11 lab=A0}
C {devices/lab_pin.sym} 20 220 2 0 {name=l12 lab=VSS}
T {dynamic hold over the high half} 90 210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 330 0 0 {name=Mp_address0
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 360 2 0 {name=l13 lab=address0}
C {devices/lab_pin.sym} -20 330 0 0 {name=l14 lab=CLK}
C {devices/lab_pin.sym} 20 300 2 0 {name=l15 lab=A0}
C {devices/lab_pin.sym} 20 330 2 0 {name=l16 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 440 0 0 {name=Mp_address0_n
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 470 2 0 {name=l17 lab=address0_n}
C {devices/lab_pin.sym} -20 440 0 0 {name=l18 lab=address0}
C {devices/lab_pin.sym} 20 410 2 0 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 20 440 2 0 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 550 0 0 {name=Mn_address0_n
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 520 2 0 {name=l21 lab=address0_n}
C {devices/lab_pin.sym} -20 550 0 0 {name=l22 lab=address0}
C {devices/lab_pin.sym} 20 580 2 0 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 20 550 2 0 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 660 0 0 {name=Mn_address1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 630 2 0 {name=l25 lab=address1}
C {devices/lab_pin.sym} -20 660 0 0 {name=l26 lab=clk_n}
C {devices/lab_pin.sym} 20 690 2 0 {name=l27 lab=A1}
C {devices/lab_pin.sym} 20 660 2 0 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 770 0 0 {name=Mp_address1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 800 2 0 {name=l29 lab=address1}
C {devices/lab_pin.sym} -20 770 0 0 {name=l30 lab=CLK}
C {devices/lab_pin.sym} 20 740 2 0 {name=l31 lab=A1}
C {devices/lab_pin.sym} 20 770 2 0 {name=l32 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 880 0 0 {name=Mp_address1_n
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 910 2 0 {name=l33 lab=address1_n}
C {devices/lab_pin.sym} -20 880 0 0 {name=l34 lab=address1}
C {devices/lab_pin.sym} 20 850 2 0 {name=l35 lab=VDD}
C {devices/lab_pin.sym} 20 880 2 0 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 990 0 0 {name=Mn_address1_n
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 960 2 0 {name=l37 lab=address1_n}
C {devices/lab_pin.sym} -20 990 0 0 {name=l38 lab=address1}
C {devices/lab_pin.sym} 20 1020 2 0 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 20 990 2 0 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1100 0 0 {name=Mn_address2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1070 2 0 {name=l41 lab=address2}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l42 lab=clk_n}
C {devices/lab_pin.sym} 20 1130 2 0 {name=l43 lab=A2}
C {devices/lab_pin.sym} 20 1100 2 0 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1210 0 0 {name=Mp_address2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1240 2 0 {name=l45 lab=address2}
C {devices/lab_pin.sym} -20 1210 0 0 {name=l46 lab=CLK}
C {devices/lab_pin.sym} 20 1180 2 0 {name=l47 lab=A2}
C {devices/lab_pin.sym} 20 1210 2 0 {name=l48 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1320 0 0 {name=Mp_address2_n
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1350 2 0 {name=l49 lab=address2_n}
C {devices/lab_pin.sym} -20 1320 0 0 {name=l50 lab=address2}
C {devices/lab_pin.sym} 20 1290 2 0 {name=l51 lab=VDD}
C {devices/lab_pin.sym} 20 1320 2 0 {name=l52 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1430 0 0 {name=Mn_address2_n
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1400 2 0 {name=l53 lab=address2_n}
C {devices/lab_pin.sym} -20 1430 0 0 {name=l54 lab=address2}
C {devices/lab_pin.sym} 20 1460 2 0 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 20 1430 2 0 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1540 0 0 {name=Mn_address3
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1510 2 0 {name=l57 lab=address3}
C {devices/lab_pin.sym} -20 1540 0 0 {name=l58 lab=clk_n}
C {devices/lab_pin.sym} 20 1570 2 0 {name=l59 lab=A3}
C {devices/lab_pin.sym} 20 1540 2 0 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 0 0 0 {name=Mp_address3
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 720 30 2 0 {name=l61 lab=address3}
C {devices/lab_pin.sym} 680 0 0 0 {name=l62 lab=CLK}
C {devices/lab_pin.sym} 720 -30 2 0 {name=l63 lab=A3}
C {devices/lab_pin.sym} 720 0 2 0 {name=l64 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 110 0 0 {name=Mp_address3_n
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 720 140 2 0 {name=l65 lab=address3_n}
C {devices/lab_pin.sym} 680 110 0 0 {name=l66 lab=address3}
C {devices/lab_pin.sym} 720 80 2 0 {name=l67 lab=VDD}
C {devices/lab_pin.sym} 720 110 2 0 {name=l68 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 220 0 0 {name=Mn_address3_n
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 720 190 2 0 {name=l69 lab=address3_n}
C {devices/lab_pin.sym} 680 220 0 0 {name=l70 lab=address3}
C {devices/lab_pin.sym} 720 250 2 0 {name=l71 lab=VSS}
C {devices/lab_pin.sym} 720 220 2 0 {name=l72 lab=VSS}
T {predecode low} 1340 -90 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=Mlow_share0
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 -30 2 0 {name=l73 lab=low_s0}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l74 lab=address0_n}
C {devices/lab_pin.sym} 1420 30 2 0 {name=l75 lab=VSS}
C {devices/lab_pin.sym} 1420 0 2 0 {name=l76 lab=VSS}
T {shared by two NANDs} 1490 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 110 0 0 {name=Mlow_share1
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 80 2 0 {name=l77 lab=low_s1}
C {devices/lab_pin.sym} 1380 110 0 0 {name=l78 lab=address0}
C {devices/lab_pin.sym} 1420 140 2 0 {name=l79 lab=VSS}
C {devices/lab_pin.sym} 1420 110 2 0 {name=l80 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 220 0 0 {name=Mp_low0_a
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 250 2 0 {name=l81 lab=low0_n}
C {devices/lab_pin.sym} 1380 220 0 0 {name=l82 lab=address1_n}
C {devices/lab_pin.sym} 1420 190 2 0 {name=l83 lab=VDD}
C {devices/lab_pin.sym} 1420 220 2 0 {name=l84 lab=VDD}
T {four decode gates} 1490 210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 330 0 0 {name=Mp_low0_b
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 360 2 0 {name=l85 lab=low0_n}
C {devices/lab_pin.sym} 1380 330 0 0 {name=l86 lab=address0_n}
C {devices/lab_pin.sym} 1420 300 2 0 {name=l87 lab=VDD}
C {devices/lab_pin.sym} 1420 330 2 0 {name=l88 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 440 0 0 {name=Mn_low0
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 410 2 0 {name=l89 lab=low0_n}
C {devices/lab_pin.sym} 1380 440 0 0 {name=l90 lab=address1_n}
C {devices/lab_pin.sym} 1420 470 2 0 {name=l91 lab=low_s0}
C {devices/lab_pin.sym} 1420 440 2 0 {name=l92 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 550 0 0 {name=Mp_low1_a
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 580 2 0 {name=l93 lab=low1_n}
C {devices/lab_pin.sym} 1380 550 0 0 {name=l94 lab=address1_n}
C {devices/lab_pin.sym} 1420 520 2 0 {name=l95 lab=VDD}
C {devices/lab_pin.sym} 1420 550 2 0 {name=l96 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 660 0 0 {name=Mp_low1_b
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 690 2 0 {name=l97 lab=low1_n}
C {devices/lab_pin.sym} 1380 660 0 0 {name=l98 lab=address0}
C {devices/lab_pin.sym} 1420 630 2 0 {name=l99 lab=VDD}
C {devices/lab_pin.sym} 1420 660 2 0 {name=l100 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 770 0 0 {name=Mn_low1
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 740 2 0 {name=l101 lab=low1_n}
C {devices/lab_pin.sym} 1380 770 0 0 {name=l102 lab=address1_n}
C {devices/lab_pin.sym} 1420 800 2 0 {name=l103 lab=low_s1}
C {devices/lab_pin.sym} 1420 770 2 0 {name=l104 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 880 0 0 {name=Mp_low2_a
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 910 2 0 {name=l105 lab=low2_n}
C {devices/lab_pin.sym} 1380 880 0 0 {name=l106 lab=address1}
C {devices/lab_pin.sym} 1420 850 2 0 {name=l107 lab=VDD}
C {devices/lab_pin.sym} 1420 880 2 0 {name=l108 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 990 0 0 {name=Mp_low2_b
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 1020 2 0 {name=l109 lab=low2_n}
C {devices/lab_pin.sym} 1380 990 0 0 {name=l110 lab=address0_n}
C {devices/lab_pin.sym} 1420 960 2 0 {name=l111 lab=VDD}
C {devices/lab_pin.sym} 1420 990 2 0 {name=l112 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1100 0 0 {name=Mn_low2
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 1070 2 0 {name=l113 lab=low2_n}
C {devices/lab_pin.sym} 1380 1100 0 0 {name=l114 lab=address1}
C {devices/lab_pin.sym} 1420 1130 2 0 {name=l115 lab=low_s0}
C {devices/lab_pin.sym} 1420 1100 2 0 {name=l116 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1210 0 0 {name=Mp_low3_a
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 1240 2 0 {name=l117 lab=low3_n}
C {devices/lab_pin.sym} 1380 1210 0 0 {name=l118 lab=address1}
C {devices/lab_pin.sym} 1420 1180 2 0 {name=l119 lab=VDD}
C {devices/lab_pin.sym} 1420 1210 2 0 {name=l120 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1320 0 0 {name=Mp_low3_b
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 1350 2 0 {name=l121 lab=low3_n}
C {devices/lab_pin.sym} 1380 1320 0 0 {name=l122 lab=address0}
C {devices/lab_pin.sym} 1420 1290 2 0 {name=l123 lab=VDD}
C {devices/lab_pin.sym} 1420 1320 2 0 {name=l124 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1430 0 0 {name=Mn_low3
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 1400 2 0 {name=l125 lab=low3_n}
C {devices/lab_pin.sym} 1380 1430 0 0 {name=l126 lab=address1}
C {devices/lab_pin.sym} 1420 1460 2 0 {name=l127 lab=low_s1}
C {devices/lab_pin.sym} 1420 1430 2 0 {name=l128 lab=VSS}
T {predecode high} 2040 -90 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 0 0 0 {name=Mhigh_share0
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 -30 2 0 {name=l129 lab=high_s0}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l130 lab=address2_n}
C {devices/lab_pin.sym} 2120 30 2 0 {name=l131 lab=VSS}
C {devices/lab_pin.sym} 2120 0 2 0 {name=l132 lab=VSS}
T {shared by two NANDs} 2190 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 110 0 0 {name=Mhigh_share1
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 80 2 0 {name=l133 lab=high_s1}
C {devices/lab_pin.sym} 2080 110 0 0 {name=l134 lab=address2}
C {devices/lab_pin.sym} 2120 140 2 0 {name=l135 lab=VSS}
C {devices/lab_pin.sym} 2120 110 2 0 {name=l136 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 220 0 0 {name=Mp_high0_a
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 250 2 0 {name=l137 lab=high0_n}
C {devices/lab_pin.sym} 2080 220 0 0 {name=l138 lab=address3_n}
C {devices/lab_pin.sym} 2120 190 2 0 {name=l139 lab=VDD}
C {devices/lab_pin.sym} 2120 220 2 0 {name=l140 lab=VDD}
T {four decode gates} 2190 210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 330 0 0 {name=Mp_high0_b
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 360 2 0 {name=l141 lab=high0_n}
C {devices/lab_pin.sym} 2080 330 0 0 {name=l142 lab=address2_n}
C {devices/lab_pin.sym} 2120 300 2 0 {name=l143 lab=VDD}
C {devices/lab_pin.sym} 2120 330 2 0 {name=l144 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 440 0 0 {name=Mn_high0
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 410 2 0 {name=l145 lab=high0_n}
C {devices/lab_pin.sym} 2080 440 0 0 {name=l146 lab=address3_n}
C {devices/lab_pin.sym} 2120 470 2 0 {name=l147 lab=high_s0}
C {devices/lab_pin.sym} 2120 440 2 0 {name=l148 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 550 0 0 {name=Mp_high1_a
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 580 2 0 {name=l149 lab=high1_n}
C {devices/lab_pin.sym} 2080 550 0 0 {name=l150 lab=address3_n}
C {devices/lab_pin.sym} 2120 520 2 0 {name=l151 lab=VDD}
C {devices/lab_pin.sym} 2120 550 2 0 {name=l152 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 660 0 0 {name=Mp_high1_b
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 690 2 0 {name=l153 lab=high1_n}
C {devices/lab_pin.sym} 2080 660 0 0 {name=l154 lab=address2}
C {devices/lab_pin.sym} 2120 630 2 0 {name=l155 lab=VDD}
C {devices/lab_pin.sym} 2120 660 2 0 {name=l156 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 770 0 0 {name=Mn_high1
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 740 2 0 {name=l157 lab=high1_n}
C {devices/lab_pin.sym} 2080 770 0 0 {name=l158 lab=address3_n}
C {devices/lab_pin.sym} 2120 800 2 0 {name=l159 lab=high_s1}
C {devices/lab_pin.sym} 2120 770 2 0 {name=l160 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 880 0 0 {name=Mp_high2_a
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 910 2 0 {name=l161 lab=high2_n}
C {devices/lab_pin.sym} 2080 880 0 0 {name=l162 lab=address3}
C {devices/lab_pin.sym} 2120 850 2 0 {name=l163 lab=VDD}
C {devices/lab_pin.sym} 2120 880 2 0 {name=l164 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 990 0 0 {name=Mp_high2_b
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 1020 2 0 {name=l165 lab=high2_n}
C {devices/lab_pin.sym} 2080 990 0 0 {name=l166 lab=address2_n}
C {devices/lab_pin.sym} 2120 960 2 0 {name=l167 lab=VDD}
C {devices/lab_pin.sym} 2120 990 2 0 {name=l168 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1100 0 0 {name=Mn_high2
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 1070 2 0 {name=l169 lab=high2_n}
C {devices/lab_pin.sym} 2080 1100 0 0 {name=l170 lab=address3}
C {devices/lab_pin.sym} 2120 1130 2 0 {name=l171 lab=high_s0}
C {devices/lab_pin.sym} 2120 1100 2 0 {name=l172 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1210 0 0 {name=Mp_high3_a
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 1240 2 0 {name=l173 lab=high3_n}
C {devices/lab_pin.sym} 2080 1210 0 0 {name=l174 lab=address3}
C {devices/lab_pin.sym} 2120 1180 2 0 {name=l175 lab=VDD}
C {devices/lab_pin.sym} 2120 1210 2 0 {name=l176 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1320 0 0 {name=Mp_high3_b
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 1350 2 0 {name=l177 lab=high3_n}
C {devices/lab_pin.sym} 2080 1320 0 0 {name=l178 lab=address2}
C {devices/lab_pin.sym} 2120 1290 2 0 {name=l179 lab=VDD}
C {devices/lab_pin.sym} 2120 1320 2 0 {name=l180 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1430 0 0 {name=Mn_high3
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 1400 2 0 {name=l181 lab=high3_n}
C {devices/lab_pin.sym} 2080 1430 0 0 {name=l182 lab=address3}
C {devices/lab_pin.sym} 2120 1460 2 0 {name=l183 lab=high_s1}
C {devices/lab_pin.sym} 2120 1430 2 0 {name=l184 lab=VSS}
T {decode} 2740 -90 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 0 0 0 {name=Mp_group0
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2820 30 2 0 {name=l185 lab=group0}
C {devices/lab_pin.sym} 2780 0 0 0 {name=l186 lab=high0_n}
C {devices/lab_pin.sym} 2820 -30 2 0 {name=l187 lab=VDD}
C {devices/lab_pin.sym} 2820 0 2 0 {name=l188 lab=VDD}
T {3u: one row of the group is ever on} 2890 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 110 0 0 {name=Mp_group1
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2820 140 2 0 {name=l189 lab=group1}
C {devices/lab_pin.sym} 2780 110 0 0 {name=l190 lab=high1_n}
C {devices/lab_pin.sym} 2820 80 2 0 {name=l191 lab=VDD}
C {devices/lab_pin.sym} 2820 110 2 0 {name=l192 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 220 0 0 {name=Mp_group2
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2820 250 2 0 {name=l193 lab=group2}
C {devices/lab_pin.sym} 2780 220 0 0 {name=l194 lab=high2_n}
C {devices/lab_pin.sym} 2820 190 2 0 {name=l195 lab=VDD}
C {devices/lab_pin.sym} 2820 220 2 0 {name=l196 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 330 0 0 {name=Mp_group3
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2820 360 2 0 {name=l197 lab=group3}
C {devices/lab_pin.sym} 2780 330 0 0 {name=l198 lab=high3_n}
C {devices/lab_pin.sym} 2820 300 2 0 {name=l199 lab=VDD}
C {devices/lab_pin.sym} 2820 330 2 0 {name=l200 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 440 0 0 {name=Mp_select0
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2820 470 2 0 {name=l201 lab=SEL0}
C {devices/lab_pin.sym} 2780 440 0 0 {name=l202 lab=low0_n}
C {devices/lab_pin.sym} 2820 410 2 0 {name=l203 lab=group0}
C {devices/lab_pin.sym} 2820 440 2 0 {name=l204 lab=VDD}
T {3u in series: the wordline driver inputs} 2890 430 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 550 0 0 {name=Mn_select0_a
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2820 520 2 0 {name=l205 lab=SEL0}
C {devices/lab_pin.sym} 2780 550 0 0 {name=l206 lab=high0_n}
C {devices/lab_pin.sym} 2820 580 2 0 {name=l207 lab=VSS}
C {devices/lab_pin.sym} 2820 550 2 0 {name=l208 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 660 0 0 {name=Mn_select0_b
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2820 630 2 0 {name=l209 lab=SEL0}
C {devices/lab_pin.sym} 2780 660 0 0 {name=l210 lab=low0_n}
C {devices/lab_pin.sym} 2820 690 2 0 {name=l211 lab=VSS}
C {devices/lab_pin.sym} 2820 660 2 0 {name=l212 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 770 0 0 {name=Mp_select1
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2820 800 2 0 {name=l213 lab=SEL1}
C {devices/lab_pin.sym} 2780 770 0 0 {name=l214 lab=low1_n}
C {devices/lab_pin.sym} 2820 740 2 0 {name=l215 lab=group0}
C {devices/lab_pin.sym} 2820 770 2 0 {name=l216 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 880 0 0 {name=Mn_select1_a
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2820 850 2 0 {name=l217 lab=SEL1}
C {devices/lab_pin.sym} 2780 880 0 0 {name=l218 lab=high0_n}
C {devices/lab_pin.sym} 2820 910 2 0 {name=l219 lab=VSS}
C {devices/lab_pin.sym} 2820 880 2 0 {name=l220 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 990 0 0 {name=Mn_select1_b
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2820 960 2 0 {name=l221 lab=SEL1}
C {devices/lab_pin.sym} 2780 990 0 0 {name=l222 lab=low1_n}
C {devices/lab_pin.sym} 2820 1020 2 0 {name=l223 lab=VSS}
C {devices/lab_pin.sym} 2820 990 2 0 {name=l224 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 1100 0 0 {name=Mp_select2
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2820 1130 2 0 {name=l225 lab=SEL2}
C {devices/lab_pin.sym} 2780 1100 0 0 {name=l226 lab=low2_n}
C {devices/lab_pin.sym} 2820 1070 2 0 {name=l227 lab=group0}
C {devices/lab_pin.sym} 2820 1100 2 0 {name=l228 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1210 0 0 {name=Mn_select2_a
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2820 1180 2 0 {name=l229 lab=SEL2}
C {devices/lab_pin.sym} 2780 1210 0 0 {name=l230 lab=high0_n}
C {devices/lab_pin.sym} 2820 1240 2 0 {name=l231 lab=VSS}
C {devices/lab_pin.sym} 2820 1210 2 0 {name=l232 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1320 0 0 {name=Mn_select2_b
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2820 1290 2 0 {name=l233 lab=SEL2}
C {devices/lab_pin.sym} 2780 1320 0 0 {name=l234 lab=low2_n}
C {devices/lab_pin.sym} 2820 1350 2 0 {name=l235 lab=VSS}
C {devices/lab_pin.sym} 2820 1320 2 0 {name=l236 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 1430 0 0 {name=Mp_select3
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2820 1460 2 0 {name=l237 lab=SEL3}
C {devices/lab_pin.sym} 2780 1430 0 0 {name=l238 lab=low3_n}
C {devices/lab_pin.sym} 2820 1400 2 0 {name=l239 lab=group0}
C {devices/lab_pin.sym} 2820 1430 2 0 {name=l240 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1540 0 0 {name=Mn_select3_a
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2820 1510 2 0 {name=l241 lab=SEL3}
C {devices/lab_pin.sym} 2780 1540 0 0 {name=l242 lab=high0_n}
C {devices/lab_pin.sym} 2820 1570 2 0 {name=l243 lab=VSS}
C {devices/lab_pin.sym} 2820 1540 2 0 {name=l244 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 0 0 0 {name=Mn_select3_b
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3520 -30 2 0 {name=l245 lab=SEL3}
C {devices/lab_pin.sym} 3480 0 0 0 {name=l246 lab=low3_n}
C {devices/lab_pin.sym} 3520 30 2 0 {name=l247 lab=VSS}
C {devices/lab_pin.sym} 3520 0 2 0 {name=l248 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 110 0 0 {name=Mp_select4
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3520 140 2 0 {name=l249 lab=SEL4}
C {devices/lab_pin.sym} 3480 110 0 0 {name=l250 lab=low0_n}
C {devices/lab_pin.sym} 3520 80 2 0 {name=l251 lab=group1}
C {devices/lab_pin.sym} 3520 110 2 0 {name=l252 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 220 0 0 {name=Mn_select4_a
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3520 190 2 0 {name=l253 lab=SEL4}
C {devices/lab_pin.sym} 3480 220 0 0 {name=l254 lab=high1_n}
C {devices/lab_pin.sym} 3520 250 2 0 {name=l255 lab=VSS}
C {devices/lab_pin.sym} 3520 220 2 0 {name=l256 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 330 0 0 {name=Mn_select4_b
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3520 300 2 0 {name=l257 lab=SEL4}
C {devices/lab_pin.sym} 3480 330 0 0 {name=l258 lab=low0_n}
C {devices/lab_pin.sym} 3520 360 2 0 {name=l259 lab=VSS}
C {devices/lab_pin.sym} 3520 330 2 0 {name=l260 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 440 0 0 {name=Mp_select5
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3520 470 2 0 {name=l261 lab=SEL5}
C {devices/lab_pin.sym} 3480 440 0 0 {name=l262 lab=low1_n}
C {devices/lab_pin.sym} 3520 410 2 0 {name=l263 lab=group1}
C {devices/lab_pin.sym} 3520 440 2 0 {name=l264 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 550 0 0 {name=Mn_select5_a
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3520 520 2 0 {name=l265 lab=SEL5}
C {devices/lab_pin.sym} 3480 550 0 0 {name=l266 lab=high1_n}
C {devices/lab_pin.sym} 3520 580 2 0 {name=l267 lab=VSS}
C {devices/lab_pin.sym} 3520 550 2 0 {name=l268 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 660 0 0 {name=Mn_select5_b
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3520 630 2 0 {name=l269 lab=SEL5}
C {devices/lab_pin.sym} 3480 660 0 0 {name=l270 lab=low1_n}
C {devices/lab_pin.sym} 3520 690 2 0 {name=l271 lab=VSS}
C {devices/lab_pin.sym} 3520 660 2 0 {name=l272 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 770 0 0 {name=Mp_select6
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3520 800 2 0 {name=l273 lab=SEL6}
C {devices/lab_pin.sym} 3480 770 0 0 {name=l274 lab=low2_n}
C {devices/lab_pin.sym} 3520 740 2 0 {name=l275 lab=group1}
C {devices/lab_pin.sym} 3520 770 2 0 {name=l276 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 880 0 0 {name=Mn_select6_a
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3520 850 2 0 {name=l277 lab=SEL6}
C {devices/lab_pin.sym} 3480 880 0 0 {name=l278 lab=high1_n}
C {devices/lab_pin.sym} 3520 910 2 0 {name=l279 lab=VSS}
C {devices/lab_pin.sym} 3520 880 2 0 {name=l280 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 990 0 0 {name=Mn_select6_b
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3520 960 2 0 {name=l281 lab=SEL6}
C {devices/lab_pin.sym} 3480 990 0 0 {name=l282 lab=low2_n}
C {devices/lab_pin.sym} 3520 1020 2 0 {name=l283 lab=VSS}
C {devices/lab_pin.sym} 3520 990 2 0 {name=l284 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 1100 0 0 {name=Mp_select7
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3520 1130 2 0 {name=l285 lab=SEL7}
C {devices/lab_pin.sym} 3480 1100 0 0 {name=l286 lab=low3_n}
C {devices/lab_pin.sym} 3520 1070 2 0 {name=l287 lab=group1}
C {devices/lab_pin.sym} 3520 1100 2 0 {name=l288 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 1210 0 0 {name=Mn_select7_a
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3520 1180 2 0 {name=l289 lab=SEL7}
C {devices/lab_pin.sym} 3480 1210 0 0 {name=l290 lab=high1_n}
C {devices/lab_pin.sym} 3520 1240 2 0 {name=l291 lab=VSS}
C {devices/lab_pin.sym} 3520 1210 2 0 {name=l292 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 1320 0 0 {name=Mn_select7_b
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3520 1290 2 0 {name=l293 lab=SEL7}
C {devices/lab_pin.sym} 3480 1320 0 0 {name=l294 lab=low3_n}
C {devices/lab_pin.sym} 3520 1350 2 0 {name=l295 lab=VSS}
C {devices/lab_pin.sym} 3520 1320 2 0 {name=l296 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 1430 0 0 {name=Mp_select8
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3520 1460 2 0 {name=l297 lab=SEL8}
C {devices/lab_pin.sym} 3480 1430 0 0 {name=l298 lab=low0_n}
C {devices/lab_pin.sym} 3520 1400 2 0 {name=l299 lab=group2}
C {devices/lab_pin.sym} 3520 1430 2 0 {name=l300 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 1540 0 0 {name=Mn_select8_a
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3520 1510 2 0 {name=l301 lab=SEL8}
C {devices/lab_pin.sym} 3480 1540 0 0 {name=l302 lab=high2_n}
C {devices/lab_pin.sym} 3520 1570 2 0 {name=l303 lab=VSS}
C {devices/lab_pin.sym} 3520 1540 2 0 {name=l304 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 0 0 0 {name=Mn_select8_b
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 4220 -30 2 0 {name=l305 lab=SEL8}
C {devices/lab_pin.sym} 4180 0 0 0 {name=l306 lab=low0_n}
C {devices/lab_pin.sym} 4220 30 2 0 {name=l307 lab=VSS}
C {devices/lab_pin.sym} 4220 0 2 0 {name=l308 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 110 0 0 {name=Mp_select9
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 4220 140 2 0 {name=l309 lab=SEL9}
C {devices/lab_pin.sym} 4180 110 0 0 {name=l310 lab=low1_n}
C {devices/lab_pin.sym} 4220 80 2 0 {name=l311 lab=group2}
C {devices/lab_pin.sym} 4220 110 2 0 {name=l312 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 220 0 0 {name=Mn_select9_a
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 4220 190 2 0 {name=l313 lab=SEL9}
C {devices/lab_pin.sym} 4180 220 0 0 {name=l314 lab=high2_n}
C {devices/lab_pin.sym} 4220 250 2 0 {name=l315 lab=VSS}
C {devices/lab_pin.sym} 4220 220 2 0 {name=l316 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 330 0 0 {name=Mn_select9_b
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 4220 300 2 0 {name=l317 lab=SEL9}
C {devices/lab_pin.sym} 4180 330 0 0 {name=l318 lab=low1_n}
C {devices/lab_pin.sym} 4220 360 2 0 {name=l319 lab=VSS}
C {devices/lab_pin.sym} 4220 330 2 0 {name=l320 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 440 0 0 {name=Mp_select10
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 4220 470 2 0 {name=l321 lab=SEL10}
C {devices/lab_pin.sym} 4180 440 0 0 {name=l322 lab=low2_n}
C {devices/lab_pin.sym} 4220 410 2 0 {name=l323 lab=group2}
C {devices/lab_pin.sym} 4220 440 2 0 {name=l324 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 550 0 0 {name=Mn_select10_a
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 4220 520 2 0 {name=l325 lab=SEL10}
C {devices/lab_pin.sym} 4180 550 0 0 {name=l326 lab=high2_n}
C {devices/lab_pin.sym} 4220 580 2 0 {name=l327 lab=VSS}
C {devices/lab_pin.sym} 4220 550 2 0 {name=l328 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 660 0 0 {name=Mn_select10_b
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 4220 630 2 0 {name=l329 lab=SEL10}
C {devices/lab_pin.sym} 4180 660 0 0 {name=l330 lab=low2_n}
C {devices/lab_pin.sym} 4220 690 2 0 {name=l331 lab=VSS}
C {devices/lab_pin.sym} 4220 660 2 0 {name=l332 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 770 0 0 {name=Mp_select11
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 4220 800 2 0 {name=l333 lab=SEL11}
C {devices/lab_pin.sym} 4180 770 0 0 {name=l334 lab=low3_n}
C {devices/lab_pin.sym} 4220 740 2 0 {name=l335 lab=group2}
C {devices/lab_pin.sym} 4220 770 2 0 {name=l336 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 880 0 0 {name=Mn_select11_a
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 4220 850 2 0 {name=l337 lab=SEL11}
C {devices/lab_pin.sym} 4180 880 0 0 {name=l338 lab=high2_n}
C {devices/lab_pin.sym} 4220 910 2 0 {name=l339 lab=VSS}
C {devices/lab_pin.sym} 4220 880 2 0 {name=l340 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 990 0 0 {name=Mn_select11_b
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 4220 960 2 0 {name=l341 lab=SEL11}
C {devices/lab_pin.sym} 4180 990 0 0 {name=l342 lab=low3_n}
C {devices/lab_pin.sym} 4220 1020 2 0 {name=l343 lab=VSS}
C {devices/lab_pin.sym} 4220 990 2 0 {name=l344 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 1100 0 0 {name=Mp_select12
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 4220 1130 2 0 {name=l345 lab=SEL12}
C {devices/lab_pin.sym} 4180 1100 0 0 {name=l346 lab=low0_n}
C {devices/lab_pin.sym} 4220 1070 2 0 {name=l347 lab=group3}
C {devices/lab_pin.sym} 4220 1100 2 0 {name=l348 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 1210 0 0 {name=Mn_select12_a
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 4220 1180 2 0 {name=l349 lab=SEL12}
C {devices/lab_pin.sym} 4180 1210 0 0 {name=l350 lab=high3_n}
C {devices/lab_pin.sym} 4220 1240 2 0 {name=l351 lab=VSS}
C {devices/lab_pin.sym} 4220 1210 2 0 {name=l352 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 1320 0 0 {name=Mn_select12_b
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 4220 1290 2 0 {name=l353 lab=SEL12}
C {devices/lab_pin.sym} 4180 1320 0 0 {name=l354 lab=low0_n}
C {devices/lab_pin.sym} 4220 1350 2 0 {name=l355 lab=VSS}
C {devices/lab_pin.sym} 4220 1320 2 0 {name=l356 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 1430 0 0 {name=Mp_select13
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 4220 1460 2 0 {name=l357 lab=SEL13}
C {devices/lab_pin.sym} 4180 1430 0 0 {name=l358 lab=low1_n}
C {devices/lab_pin.sym} 4220 1400 2 0 {name=l359 lab=group3}
C {devices/lab_pin.sym} 4220 1430 2 0 {name=l360 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 1540 0 0 {name=Mn_select13_a
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 4220 1510 2 0 {name=l361 lab=SEL13}
C {devices/lab_pin.sym} 4180 1540 0 0 {name=l362 lab=high3_n}
C {devices/lab_pin.sym} 4220 1570 2 0 {name=l363 lab=VSS}
C {devices/lab_pin.sym} 4220 1540 2 0 {name=l364 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4900 0 0 0 {name=Mn_select13_b
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 4920 -30 2 0 {name=l365 lab=SEL13}
C {devices/lab_pin.sym} 4880 0 0 0 {name=l366 lab=low1_n}
C {devices/lab_pin.sym} 4920 30 2 0 {name=l367 lab=VSS}
C {devices/lab_pin.sym} 4920 0 2 0 {name=l368 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4900 110 0 0 {name=Mp_select14
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 4920 140 2 0 {name=l369 lab=SEL14}
C {devices/lab_pin.sym} 4880 110 0 0 {name=l370 lab=low2_n}
C {devices/lab_pin.sym} 4920 80 2 0 {name=l371 lab=group3}
C {devices/lab_pin.sym} 4920 110 2 0 {name=l372 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 4900 220 0 0 {name=Mn_select14_a
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 4920 190 2 0 {name=l373 lab=SEL14}
C {devices/lab_pin.sym} 4880 220 0 0 {name=l374 lab=high3_n}
C {devices/lab_pin.sym} 4920 250 2 0 {name=l375 lab=VSS}
C {devices/lab_pin.sym} 4920 220 2 0 {name=l376 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4900 330 0 0 {name=Mn_select14_b
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 4920 300 2 0 {name=l377 lab=SEL14}
C {devices/lab_pin.sym} 4880 330 0 0 {name=l378 lab=low2_n}
C {devices/lab_pin.sym} 4920 360 2 0 {name=l379 lab=VSS}
C {devices/lab_pin.sym} 4920 330 2 0 {name=l380 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4900 440 0 0 {name=Mp_select15
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 4920 470 2 0 {name=l381 lab=SEL15}
C {devices/lab_pin.sym} 4880 440 0 0 {name=l382 lab=low3_n}
C {devices/lab_pin.sym} 4920 410 2 0 {name=l383 lab=group3}
C {devices/lab_pin.sym} 4920 440 2 0 {name=l384 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 4900 550 0 0 {name=Mn_select15_a
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 4920 520 2 0 {name=l385 lab=SEL15}
C {devices/lab_pin.sym} 4880 550 0 0 {name=l386 lab=high3_n}
C {devices/lab_pin.sym} 4920 580 2 0 {name=l387 lab=VSS}
C {devices/lab_pin.sym} 4920 550 2 0 {name=l388 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4900 660 0 0 {name=Mn_select15_b
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 4920 630 2 0 {name=l389 lab=SEL15}
C {devices/lab_pin.sym} 4880 660 0 0 {name=l390 lab=low3_n}
C {devices/lab_pin.sym} 4920 690 2 0 {name=l391 lab=VSS}
C {devices/lab_pin.sym} 4920 660 2 0 {name=l392 lab=VSS}
