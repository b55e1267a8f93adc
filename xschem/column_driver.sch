v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -200 0 0 {name=p1 lab=D}
C {devices/ipin.sym} -400 -170 0 0 {name=p2 lab=M}
C {devices/ipin.sym} -400 -140 0 0 {name=p3 lab=LE}
C {devices/ipin.sym} -400 -110 0 0 {name=p4 lab=PRE_N}
C {devices/ipin.sym} -400 -80 0 0 {name=p5 lab=SE}
C {devices/ipin.sym} -400 -50 0 0 {name=p6 lab=WE}
C {devices/iopin.sym} -400 -20 0 0 {name=p7 lab=BIT}
C {devices/iopin.sym} -400 10 0 0 {name=p8 lab=NBIT}
C {devices/iopin.sym} -400 40 0 0 {name=p9 lab=VDD}
C {devices/iopin.sym} -400 70 0 0 {name=p10 lab=VSS}
T {input latch} -60 -90 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=Mp_enable
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 0 0 0 {name=l1 sig_type=std_logic lab=LE}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=enable_n}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {W 0.5u: one inverter drives two pass gates} 90 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 110 0 0 {name=Mn_enable
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 110 0 0 {name=l5 sig_type=std_logic lab=LE}
C {devices/lab_pin.sym} 20 80 0 1 {name=l6 sig_type=std_logic lab=enable_n}
C {devices/lab_pin.sym} 20 140 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 110 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {minimum width} 90 100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 220 0 0 {name=Mn_pass_data
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 220 0 0 {name=l9 sig_type=std_logic lab=LE}
C {devices/lab_pin.sym} 20 190 0 1 {name=l10 sig_type=std_logic lab=data}
C {devices/lab_pin.sym} 20 250 0 1 {name=l11 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 20 220 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {W 0.6u: overrides the feedback inverter at ss_cold} 90 210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 330 0 0 {name=Mp_pass_data
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 330 0 0 {name=l13 sig_type=std_logic lab=enable_n}
C {devices/lab_pin.sym} 20 300 0 1 {name=l14 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 20 360 0 1 {name=l15 sig_type=std_logic lab=data}
C {devices/lab_pin.sym} 20 330 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {W 0.6u: overrides the feedback inverter at ss_cold} 90 320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 440 0 0 {name=Mp_data_n
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 440 0 0 {name=l17 sig_type=std_logic lab=data}
C {devices/lab_pin.sym} 20 410 0 1 {name=l18 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 470 0 1 {name=l19 sig_type=std_logic lab=data_n}
C {devices/lab_pin.sym} 20 440 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {W 0.6u: drives the BIT select and two stack gates} 90 430 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 550 0 0 {name=Mn_data_n
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 550 0 0 {name=l21 sig_type=std_logic lab=data}
C {devices/lab_pin.sym} 20 520 0 1 {name=l22 sig_type=std_logic lab=data_n}
C {devices/lab_pin.sym} 20 580 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 550 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {W 0.4u: drives the BIT select and two stack gates} 90 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 660 0 0 {name=Mp_hold_data
l=0.3u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 660 0 0 {name=l25 sig_type=std_logic lab=data_n}
C {devices/lab_pin.sym} 20 630 0 1 {name=l26 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 690 0 1 {name=l27 sig_type=std_logic lab=data}
C {devices/lab_pin.sym} 20 660 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {L 0.3u: loses to the pass gate at ss_cold, holds only while LE is low} 90 650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 770 0 0 {name=Mn_hold_data
l=0.3u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 770 0 0 {name=l29 sig_type=std_logic lab=data_n}
C {devices/lab_pin.sym} 20 740 0 1 {name=l30 sig_type=std_logic lab=data}
C {devices/lab_pin.sym} 20 800 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 770 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {L 0.3u: at 0.2u/0.13u it held a new 1 at 0.55 V at ss_cold} 90 760 0 0 0.15 0.15 {}
T {the NBIT select passes a buffered copy: fed from the latch node itself, its charge} -60 860 0 0 0.15 0.15 {}
T {sharing with the low device gate let the hold inverter flip a new 1 back at ss_cold} -60 920 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=Mp_data_buf
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l33 sig_type=std_logic lab=data_n}
C {devices/lab_pin.sym} 20 970 0 1 {name=l34 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l35 sig_type=std_logic lab=data_buf}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l36 sig_type=std_logic lab=VDD}
T {W 0.6u: drives the NBIT select} 90 990 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1110 0 0 {name=Mn_data_buf
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 1110 0 0 {name=l37 sig_type=std_logic lab=data_n}
C {devices/lab_pin.sym} 20 1080 0 1 {name=l38 sig_type=std_logic lab=data_buf}
C {devices/lab_pin.sym} 20 1140 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 1110 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {W 0.4u: drives the NBIT select} 90 1100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1220 0 0 {name=Mn_pass_mask
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 1220 0 0 {name=l41 sig_type=std_logic lab=LE}
C {devices/lab_pin.sym} 20 1190 0 1 {name=l42 sig_type=std_logic lab=mask}
C {devices/lab_pin.sym} 20 1250 0 1 {name=l43 sig_type=std_logic lab=M}
C {devices/lab_pin.sym} 20 1220 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {W 0.6u: overrides the feedback inverter at ss_cold} 90 1210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1330 0 0 {name=Mp_pass_mask
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 1330 0 0 {name=l45 sig_type=std_logic lab=enable_n}
C {devices/lab_pin.sym} 20 1300 0 1 {name=l46 sig_type=std_logic lab=M}
C {devices/lab_pin.sym} 20 1360 0 1 {name=l47 sig_type=std_logic lab=mask}
C {devices/lab_pin.sym} 20 1330 0 1 {name=l48 sig_type=std_logic lab=VDD}
T {W 0.6u: overrides the feedback inverter at ss_cold} 90 1320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1440 0 0 {name=Mp_mask_n
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 1440 0 0 {name=l49 sig_type=std_logic lab=mask}
C {devices/lab_pin.sym} 20 1410 0 1 {name=l50 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 1470 0 1 {name=l51 sig_type=std_logic lab=mask_n}
C {devices/lab_pin.sym} 20 1440 0 1 {name=l52 sig_type=std_logic lab=VDD}
T {W 0.6u: drives four select gates} 90 1430 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1550 0 0 {name=Mn_mask_n
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 1550 0 0 {name=l53 sig_type=std_logic lab=mask}
C {devices/lab_pin.sym} 20 1520 0 1 {name=l54 sig_type=std_logic lab=mask_n}
C {devices/lab_pin.sym} 20 1580 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 1550 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {W 0.4u: drives four select gates} 90 1540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1660 0 0 {name=Mp_hold_mask
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 1660 0 0 {name=l57 sig_type=std_logic lab=mask_n}
C {devices/lab_pin.sym} 20 1630 0 1 {name=l58 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 1690 0 1 {name=l59 sig_type=std_logic lab=mask}
C {devices/lab_pin.sym} 20 1660 0 1 {name=l60 sig_type=std_logic lab=VDD}
T {W 0.3u: drives four select gates and the keeper bridge, the pass gate still wins} 90 1650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1770 0 0 {name=Mn_hold_mask
l=0.13u
w=0.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 1770 0 0 {name=l61 sig_type=std_logic lab=mask_n}
C {devices/lab_pin.sym} 20 1740 0 1 {name=l62 sig_type=std_logic lab=mask}
C {devices/lab_pin.sym} 20 1800 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 1770 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {W 0.2u: drives four select gates and the keeper bridge, the pass gate still wins} 90 1760 0 0 0.15 0.15 {}
T {low select} 640 -90 0 0 0.3 0.3 {}
T {low is data_n for a 1 or 0 and WE for X, so X keeps both lines in a search and writes both low} 640 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 60 0 0 {name=Mn_select_bit
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 680 60 0 0 {name=l65 sig_type=std_logic lab=mask_n}
C {devices/lab_pin.sym} 720 30 0 1 {name=l66 sig_type=std_logic lab=low_bit}
C {devices/lab_pin.sym} 720 90 0 1 {name=l67 sig_type=std_logic lab=data_n}
C {devices/lab_pin.sym} 720 60 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {minimum: the low device gate settles long before SE} 790 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 170 0 0 {name=Mp_select_bit
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 680 170 0 0 {name=l69 sig_type=std_logic lab=mask}
C {devices/lab_pin.sym} 720 140 0 1 {name=l70 sig_type=std_logic lab=data_n}
C {devices/lab_pin.sym} 720 200 0 1 {name=l71 sig_type=std_logic lab=low_bit}
C {devices/lab_pin.sym} 720 170 0 1 {name=l72 sig_type=std_logic lab=VDD}
T {minimum: the low device gate settles long before SE} 790 160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 280 0 0 {name=Mn_mask_bit
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 680 280 0 0 {name=l73 sig_type=std_logic lab=mask}
C {devices/lab_pin.sym} 720 250 0 1 {name=l74 sig_type=std_logic lab=low_bit}
C {devices/lab_pin.sym} 720 310 0 1 {name=l75 sig_type=std_logic lab=WE}
C {devices/lab_pin.sym} 720 280 0 1 {name=l76 sig_type=std_logic lab=VSS}
T {W 1u: X write-down on soon after WE} 790 270 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 390 0 0 {name=Mp_mask_bit
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 680 390 0 0 {name=l77 sig_type=std_logic lab=mask_n}
C {devices/lab_pin.sym} 720 360 0 1 {name=l78 sig_type=std_logic lab=WE}
C {devices/lab_pin.sym} 720 420 0 1 {name=l79 sig_type=std_logic lab=low_bit}
C {devices/lab_pin.sym} 720 390 0 1 {name=l80 sig_type=std_logic lab=VDD}
T {W 1u: X write-down on soon after WE} 790 380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 500 0 0 {name=Mn_select_nbit
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 680 500 0 0 {name=l81 sig_type=std_logic lab=mask_n}
C {devices/lab_pin.sym} 720 470 0 1 {name=l82 sig_type=std_logic lab=low_nbit}
C {devices/lab_pin.sym} 720 530 0 1 {name=l83 sig_type=std_logic lab=data_buf}
C {devices/lab_pin.sym} 720 500 0 1 {name=l84 sig_type=std_logic lab=VSS}
T {minimum: the low device gate settles long before SE} 790 490 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 610 0 0 {name=Mp_select_nbit
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 680 610 0 0 {name=l85 sig_type=std_logic lab=mask}
C {devices/lab_pin.sym} 720 580 0 1 {name=l86 sig_type=std_logic lab=data_buf}
C {devices/lab_pin.sym} 720 640 0 1 {name=l87 sig_type=std_logic lab=low_nbit}
C {devices/lab_pin.sym} 720 610 0 1 {name=l88 sig_type=std_logic lab=VDD}
T {minimum: the low device gate settles long before SE} 790 600 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 720 0 0 {name=Mn_mask_nbit
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 680 720 0 0 {name=l89 sig_type=std_logic lab=mask}
C {devices/lab_pin.sym} 720 690 0 1 {name=l90 sig_type=std_logic lab=low_nbit}
C {devices/lab_pin.sym} 720 750 0 1 {name=l91 sig_type=std_logic lab=WE}
C {devices/lab_pin.sym} 720 720 0 1 {name=l92 sig_type=std_logic lab=VSS}
T {W 1u: X write-down on soon after WE} 790 710 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 830 0 0 {name=Mp_mask_nbit
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 680 830 0 0 {name=l93 sig_type=std_logic lab=mask_n}
C {devices/lab_pin.sym} 720 800 0 1 {name=l94 sig_type=std_logic lab=WE}
C {devices/lab_pin.sym} 720 860 0 1 {name=l95 sig_type=std_logic lab=low_nbit}
C {devices/lab_pin.sym} 720 830 0 1 {name=l96 sig_type=std_logic lab=VDD}
T {W 1u: X write-down on soon after WE} 790 820 0 0 0.15 0.15 {}
T {keeper gates} 1340 -90 0 0 0.3 0.3 {}
T {keep_n falls in a search where its line is held and floats high where the line is pulled} 1340 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 60 0 0 {name=Mp_keep_off_bit
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 60 0 0 {name=l97 sig_type=std_logic lab=SE}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l98 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1420 90 0 1 {name=l99 sig_type=std_logic lab=keep_bit_n}
C {devices/lab_pin.sym} 1420 60 0 1 {name=l100 sig_type=std_logic lab=VDD}
T {W 0.4u: keeper off within 0.1 ns of SE falling} 1490 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 170 0 0 {name=Mp_keep_off_nbit
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 170 0 0 {name=l101 sig_type=std_logic lab=SE}
C {devices/lab_pin.sym} 1420 140 0 1 {name=l102 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1420 200 0 1 {name=l103 sig_type=std_logic lab=keep_nbit_n}
C {devices/lab_pin.sym} 1420 170 0 1 {name=l104 sig_type=std_logic lab=VDD}
T {W 0.4u: keeper off within 0.1 ns of SE falling} 1490 160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 280 0 0 {name=Mn_keep_bit
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 280 0 0 {name=l105 sig_type=std_logic lab=data}
C {devices/lab_pin.sym} 1420 250 0 1 {name=l106 sig_type=std_logic lab=keep_bit_n}
C {devices/lab_pin.sym} 1420 310 0 1 {name=l107 sig_type=std_logic lab=keep_s}
C {devices/lab_pin.sym} 1420 280 0 1 {name=l108 sig_type=std_logic lab=VSS}
T {W 0.6u: keeper on within 0.1 ns of SE} 1490 270 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 390 0 0 {name=Mn_keep_nbit
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 390 0 0 {name=l109 sig_type=std_logic lab=data_n}
C {devices/lab_pin.sym} 1420 360 0 1 {name=l110 sig_type=std_logic lab=keep_nbit_n}
C {devices/lab_pin.sym} 1420 420 0 1 {name=l111 sig_type=std_logic lab=keep_s}
C {devices/lab_pin.sym} 1420 390 0 1 {name=l112 sig_type=std_logic lab=VSS}
T {W 0.6u: keeper on within 0.1 ns of SE} 1490 380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 500 0 0 {name=Mn_keep_mask
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 500 0 0 {name=l113 sig_type=std_logic lab=mask}
C {devices/lab_pin.sym} 1420 470 0 1 {name=l114 sig_type=std_logic lab=keep_bit_n}
C {devices/lab_pin.sym} 1420 530 0 1 {name=l115 sig_type=std_logic lab=keep_nbit_n}
C {devices/lab_pin.sym} 1420 500 0 1 {name=l116 sig_type=std_logic lab=VSS}
T {W 0.6u: joins both gates for X} 1490 490 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 610 0 0 {name=Mn_keep_search
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 610 0 0 {name=l117 sig_type=std_logic lab=SE}
C {devices/lab_pin.sym} 1420 580 0 1 {name=l118 sig_type=std_logic lab=keep_s}
C {devices/lab_pin.sym} 1420 640 0 1 {name=l119 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 610 0 1 {name=l120 sig_type=std_logic lab=VSS}
T {W 0.8u: carries one or both keeper gates} 1490 600 0 0 0.15 0.15 {}
T {write-up gates} 2040 -90 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 0 0 0 {name=Mp_up_off_bit
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l121 sig_type=std_logic lab=WE}
C {devices/lab_pin.sym} 2120 -30 0 1 {name=l122 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2120 30 0 1 {name=l123 sig_type=std_logic lab=up_bit_n}
C {devices/lab_pin.sym} 2120 0 0 1 {name=l124 sig_type=std_logic lab=VDD}
T {W 0.6u: write-up off soon after WE falls} 2190 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 110 0 0 {name=Mp_up_off_nbit
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2080 110 0 0 {name=l125 sig_type=std_logic lab=WE}
C {devices/lab_pin.sym} 2120 80 0 1 {name=l126 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2120 140 0 1 {name=l127 sig_type=std_logic lab=up_nbit_n}
C {devices/lab_pin.sym} 2120 110 0 1 {name=l128 sig_type=std_logic lab=VDD}
T {W 0.6u: write-up off soon after WE falls} 2190 100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 220 0 0 {name=Mn_up_bit
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2080 220 0 0 {name=l129 sig_type=std_logic lab=data}
C {devices/lab_pin.sym} 2120 190 0 1 {name=l130 sig_type=std_logic lab=up_bit_n}
C {devices/lab_pin.sym} 2120 250 0 1 {name=l131 sig_type=std_logic lab=up_s}
C {devices/lab_pin.sym} 2120 220 0 1 {name=l132 sig_type=std_logic lab=VSS}
T {W 1.5u: write-up on within 0.1 ns of WE} 2190 210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 330 0 0 {name=Mn_up_nbit
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2080 330 0 0 {name=l133 sig_type=std_logic lab=data_n}
C {devices/lab_pin.sym} 2120 300 0 1 {name=l134 sig_type=std_logic lab=up_nbit_n}
C {devices/lab_pin.sym} 2120 360 0 1 {name=l135 sig_type=std_logic lab=up_s}
C {devices/lab_pin.sym} 2120 330 0 1 {name=l136 sig_type=std_logic lab=VSS}
T {W 1.5u: write-up on within 0.1 ns of WE} 2190 320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 440 0 0 {name=Mn_up_write
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2080 440 0 0 {name=l137 sig_type=std_logic lab=WE}
C {devices/lab_pin.sym} 2120 410 0 1 {name=l138 sig_type=std_logic lab=up_s}
C {devices/lab_pin.sym} 2120 470 0 1 {name=l139 sig_type=std_logic lab=up_m}
C {devices/lab_pin.sym} 2120 440 0 1 {name=l140 sig_type=std_logic lab=VSS}
T {W 1.5u: write-up on within 0.1 ns of WE} 2190 430 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 550 0 0 {name=Mn_up_mask
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2080 550 0 0 {name=l141 sig_type=std_logic lab=mask_n}
C {devices/lab_pin.sym} 2120 520 0 1 {name=l142 sig_type=std_logic lab=up_m}
C {devices/lab_pin.sym} 2120 580 0 1 {name=l143 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2120 550 0 1 {name=l144 sig_type=std_logic lab=VSS}
T {W 1.5u: no write-up for X} 2190 540 0 0 0.15 0.15 {}
T {line drivers} 2740 -90 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 0 0 0 {name=Mprecharge_bit
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2780 0 0 0 {name=l145 sig_type=std_logic lab=PRE_N}
C {devices/lab_pin.sym} 2820 -30 0 1 {name=l146 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2820 30 0 1 {name=l147 sig_type=std_logic lab=BIT}
C {devices/lab_pin.sym} 2820 0 0 1 {name=l148 sig_type=std_logic lab=VDD}
T {W 1.5u: line back to VDD within 1 ns of DONE at ss_cold} 2890 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 110 0 0 {name=Mprecharge_nbit
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2780 110 0 0 {name=l149 sig_type=std_logic lab=PRE_N}
C {devices/lab_pin.sym} 2820 80 0 1 {name=l150 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2820 140 0 1 {name=l151 sig_type=std_logic lab=NBIT}
C {devices/lab_pin.sym} 2820 110 0 1 {name=l152 sig_type=std_logic lab=VDD}
T {W 1.5u: line back to VDD within 1 ns of DONE at ss_cold} 2890 100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 220 0 0 {name=Mkeep_bit
l=0.13u
w=6u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2780 220 0 0 {name=l153 sig_type=std_logic lab=keep_bit_n}
C {devices/lab_pin.sym} 2820 190 0 1 {name=l154 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2820 250 0 1 {name=l155 sig_type=std_logic lab=BIT}
C {devices/lab_pin.sym} 2820 220 0 1 {name=l156 sig_type=std_logic lab=VDD}
T {W 6u: held line above 1.0 V under the spread-fill load at fs_hot} 2890 210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 330 0 0 {name=Mkeep_nbit
l=0.13u
w=6u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2780 330 0 0 {name=l157 sig_type=std_logic lab=keep_nbit_n}
C {devices/lab_pin.sym} 2820 300 0 1 {name=l158 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2820 360 0 1 {name=l159 sig_type=std_logic lab=NBIT}
C {devices/lab_pin.sym} 2820 330 0 1 {name=l160 sig_type=std_logic lab=VDD}
T {W 6u: held line above 1.0 V under the spread-fill load at fs_hot} 2890 320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 440 0 0 {name=Mup_bit
l=0.13u
w=12u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2780 440 0 0 {name=l161 sig_type=std_logic lab=up_bit_n}
C {devices/lab_pin.sym} 2820 410 0 1 {name=l162 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2820 470 0 1 {name=l163 sig_type=std_logic lab=BIT}
C {devices/lab_pin.sym} 2820 440 0 1 {name=l164 sig_type=std_logic lab=VDD}
T {W 12u: written high within 0.15 V of VDD against the bridges at fs_hot} 2890 430 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 550 0 0 {name=Mup_nbit
l=0.13u
w=12u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2780 550 0 0 {name=l165 sig_type=std_logic lab=up_nbit_n}
C {devices/lab_pin.sym} 2820 520 0 1 {name=l166 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2820 580 0 1 {name=l167 sig_type=std_logic lab=NBIT}
C {devices/lab_pin.sym} 2820 550 0 1 {name=l168 sig_type=std_logic lab=VDD}
T {W 12u: written high within 0.15 V of VDD against the bridges at fs_hot} 2890 540 0 0 0.15 0.15 {}
T {pull-downs} 3440 -90 0 0 0.3 0.3 {}
T {the low device sees only latched levels and sits on the line side, so a held line neither} 3440 -20 0 0 0.15 0.15 {}
T {opens for a moment when SE rises nor shares charge with a tail left low by an earlier search} 3440 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 120 0 0 {name=Mlow_bit
l=0.13u
w=6u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3480 120 0 0 {name=l169 sig_type=std_logic lab=low_bit}
C {devices/lab_pin.sym} 3520 90 0 1 {name=l170 sig_type=std_logic lab=BIT}
C {devices/lab_pin.sym} 3520 150 0 1 {name=l171 sig_type=std_logic lab=tail_bit}
C {devices/lab_pin.sym} 3520 120 0 1 {name=l172 sig_type=std_logic lab=VSS}
T {W 6u: written low against the bridges, in series with WE} 3590 110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 230 0 0 {name=Msearch_bit
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3480 230 0 0 {name=l173 sig_type=std_logic lab=SE}
C {devices/lab_pin.sym} 3520 200 0 1 {name=l174 sig_type=std_logic lab=tail_bit}
C {devices/lab_pin.sym} 3520 260 0 1 {name=l175 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3520 230 0 1 {name=l176 sig_type=std_logic lab=VSS}
T {W 2u: SE load, line to VDD/2 within 0.2 ns of SE at tt} 3590 220 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 340 0 0 {name=Mwrite_bit
l=0.13u
w=6u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3480 340 0 0 {name=l177 sig_type=std_logic lab=WE}
C {devices/lab_pin.sym} 3520 310 0 1 {name=l178 sig_type=std_logic lab=tail_bit}
C {devices/lab_pin.sym} 3520 370 0 1 {name=l179 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3520 340 0 1 {name=l180 sig_type=std_logic lab=VSS}
T {W 6u: written low within 0.2 V against the bridges at fs_hot} 3590 330 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 450 0 0 {name=Mlow_nbit
l=0.13u
w=6u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3480 450 0 0 {name=l181 sig_type=std_logic lab=low_nbit}
C {devices/lab_pin.sym} 3520 420 0 1 {name=l182 sig_type=std_logic lab=NBIT}
C {devices/lab_pin.sym} 3520 480 0 1 {name=l183 sig_type=std_logic lab=tail_nbit}
C {devices/lab_pin.sym} 3520 450 0 1 {name=l184 sig_type=std_logic lab=VSS}
T {W 6u: written low against the bridges, in series with WE} 3590 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 560 0 0 {name=Msearch_nbit
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3480 560 0 0 {name=l185 sig_type=std_logic lab=SE}
C {devices/lab_pin.sym} 3520 530 0 1 {name=l186 sig_type=std_logic lab=tail_nbit}
C {devices/lab_pin.sym} 3520 590 0 1 {name=l187 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3520 560 0 1 {name=l188 sig_type=std_logic lab=VSS}
T {W 2u: SE load, line to VDD/2 within 0.2 ns of SE at tt} 3590 550 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 670 0 0 {name=Mwrite_nbit
l=0.13u
w=6u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3480 670 0 0 {name=l189 sig_type=std_logic lab=WE}
C {devices/lab_pin.sym} 3520 640 0 1 {name=l190 sig_type=std_logic lab=tail_nbit}
C {devices/lab_pin.sym} 3520 700 0 1 {name=l191 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3520 670 0 1 {name=l192 sig_type=std_logic lab=VSS}
T {W 6u: written low within 0.2 V against the bridges at fs_hot} 3590 660 0 0 0.15 0.15 {}
