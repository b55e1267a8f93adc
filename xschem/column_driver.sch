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
T {input latches} -60 -90 0 0 0.3 0.3 {}
T {the hold inverters are clocked and off while LE is high, so D never fights them, and} -60 -20 0 0 0.15 0.15 {}
T {only the buffered key and mask leave the latch} -60 10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 60 0 0 {name=Mp_enable
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 60 0 0 {name=l1 sig_type=std_logic lab=LE}
C {devices/lab_pin.sym} 20 30 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 90 0 1 {name=l3 sig_type=std_logic lab=enable_n}
C {devices/lab_pin.sym} 20 60 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {W 0.5u: two pass gates and two hold stages} 90 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 170 0 0 {name=Mn_enable
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 170 0 0 {name=l5 sig_type=std_logic lab=LE}
C {devices/lab_pin.sym} 20 140 0 1 {name=l6 sig_type=std_logic lab=enable_n}
C {devices/lab_pin.sym} 20 200 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 170 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {W 0.3u: drives four gates} 90 160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 280 0 0 {name=Mn_pass_data
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 280 0 0 {name=l9 sig_type=std_logic lab=LE}
C {devices/lab_pin.sym} 20 250 0 1 {name=l10 sig_type=std_logic lab=data}
C {devices/lab_pin.sym} 20 310 0 1 {name=l11 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 20 280 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {W 0.6u: new trit within 0.5 ns of LE at ss_cold through 1 kOhm} 90 270 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 390 0 0 {name=Mp_pass_data
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 390 0 0 {name=l13 sig_type=std_logic lab=enable_n}
C {devices/lab_pin.sym} 20 360 0 1 {name=l14 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 20 420 0 1 {name=l15 sig_type=std_logic lab=data}
C {devices/lab_pin.sym} 20 390 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {W 0.6u: new trit within 0.5 ns of LE at ss_cold through 1 kOhm} 90 380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 500 0 0 {name=Mp_data_n
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 500 0 0 {name=l17 sig_type=std_logic lab=data}
C {devices/lab_pin.sym} 20 470 0 1 {name=l18 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 530 0 1 {name=l19 sig_type=std_logic lab=data_n}
C {devices/lab_pin.sym} 20 500 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {W 0.3u: latch node load} 90 490 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 610 0 0 {name=Mn_data_n
l=0.13u
w=0.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 610 0 0 {name=l21 sig_type=std_logic lab=data}
C {devices/lab_pin.sym} 20 580 0 1 {name=l22 sig_type=std_logic lab=data_n}
C {devices/lab_pin.sym} 20 640 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 610 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {W 0.2u: latch node load} 90 600 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 720 0 0 {name=Mp_hold_data
l=0.13u
w=0.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 720 0 0 {name=l25 sig_type=std_logic lab=data_n}
C {devices/lab_pin.sym} 20 690 0 1 {name=l26 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 750 0 1 {name=l27 sig_type=std_logic lab=hold_p_data}
C {devices/lab_pin.sym} 20 720 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {W 0.2u: holds only while LE is low} 90 710 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 830 0 0 {name=Mp_hold_data_clock
l=0.13u
w=0.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 830 0 0 {name=l29 sig_type=std_logic lab=LE}
C {devices/lab_pin.sym} 20 800 0 1 {name=l30 sig_type=std_logic lab=hold_p_data}
C {devices/lab_pin.sym} 20 860 0 1 {name=l31 sig_type=std_logic lab=data}
C {devices/lab_pin.sym} 20 830 0 1 {name=l32 sig_type=std_logic lab=VDD}
T {W 0.2u: off while LE is high} 90 820 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 940 0 0 {name=Mn_hold_data_clock
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 940 0 0 {name=l33 sig_type=std_logic lab=enable_n}
C {devices/lab_pin.sym} 20 910 0 1 {name=l34 sig_type=std_logic lab=data}
C {devices/lab_pin.sym} 20 970 0 1 {name=l35 sig_type=std_logic lab=hold_n_data}
C {devices/lab_pin.sym} 20 940 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {W 0.15u: off while LE is high} 90 930 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1050 0 0 {name=Mn_hold_data
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 1050 0 0 {name=l37 sig_type=std_logic lab=data_n}
C {devices/lab_pin.sym} 20 1020 0 1 {name=l38 sig_type=std_logic lab=hold_n_data}
C {devices/lab_pin.sym} 20 1080 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 1050 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {W 0.15u: holds only while LE is low} 90 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1160 0 0 {name=Mp_key
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 1160 0 0 {name=l41 sig_type=std_logic lab=data_n}
C {devices/lab_pin.sym} 20 1130 0 1 {name=l42 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 1190 0 1 {name=l43 sig_type=std_logic lab=key}
C {devices/lab_pin.sym} 20 1160 0 1 {name=l44 sig_type=std_logic lab=VDD}
T {W 0.6u: buffer, keeps the line logic off the latch node} 90 1150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1270 0 0 {name=Mn_key
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 1270 0 0 {name=l45 sig_type=std_logic lab=data_n}
C {devices/lab_pin.sym} 20 1240 0 1 {name=l46 sig_type=std_logic lab=key}
C {devices/lab_pin.sym} 20 1300 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 1270 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {W 0.4u: buffer, keeps the line logic off the latch node} 90 1260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1380 0 0 {name=Mp_key_n
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 1380 0 0 {name=l49 sig_type=std_logic lab=key}
C {devices/lab_pin.sym} 20 1350 0 1 {name=l50 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 1410 0 1 {name=l51 sig_type=std_logic lab=key_n}
C {devices/lab_pin.sym} 20 1380 0 1 {name=l52 sig_type=std_logic lab=VDD}
T {W 0.6u: decode and keeper gates} 90 1370 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1490 0 0 {name=Mn_key_n
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 1490 0 0 {name=l53 sig_type=std_logic lab=key}
C {devices/lab_pin.sym} 20 1460 0 1 {name=l54 sig_type=std_logic lab=key_n}
C {devices/lab_pin.sym} 20 1520 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 1490 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {W 0.4u: decode and keeper gates} 90 1480 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1600 0 0 {name=Mn_pass_masking
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l57 sig_type=std_logic lab=LE}
C {devices/lab_pin.sym} 20 1570 0 1 {name=l58 sig_type=std_logic lab=masking}
C {devices/lab_pin.sym} 20 1630 0 1 {name=l59 sig_type=std_logic lab=M}
C {devices/lab_pin.sym} 20 1600 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {W 0.6u: new trit within 0.5 ns of LE at ss_cold through 1 kOhm} 90 1590 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1710 0 0 {name=Mp_pass_masking
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 1710 0 0 {name=l61 sig_type=std_logic lab=enable_n}
C {devices/lab_pin.sym} 20 1680 0 1 {name=l62 sig_type=std_logic lab=M}
C {devices/lab_pin.sym} 20 1740 0 1 {name=l63 sig_type=std_logic lab=masking}
C {devices/lab_pin.sym} 20 1710 0 1 {name=l64 sig_type=std_logic lab=VDD}
T {W 0.6u: new trit within 0.5 ns of LE at ss_cold through 1 kOhm} 90 1700 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1820 0 0 {name=Mp_masking_n
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 1820 0 0 {name=l65 sig_type=std_logic lab=masking}
C {devices/lab_pin.sym} 20 1790 0 1 {name=l66 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 1850 0 1 {name=l67 sig_type=std_logic lab=masking_n}
C {devices/lab_pin.sym} 20 1820 0 1 {name=l68 sig_type=std_logic lab=VDD}
T {W 0.3u: latch node load} 90 1810 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1930 0 0 {name=Mn_masking_n
l=0.13u
w=0.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 1930 0 0 {name=l69 sig_type=std_logic lab=masking}
C {devices/lab_pin.sym} 20 1900 0 1 {name=l70 sig_type=std_logic lab=masking_n}
C {devices/lab_pin.sym} 20 1960 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 1930 0 1 {name=l72 sig_type=std_logic lab=VSS}
T {W 0.2u: latch node load} 90 1920 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2040 0 0 {name=Mp_hold_masking
l=0.13u
w=0.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 2040 0 0 {name=l73 sig_type=std_logic lab=masking_n}
C {devices/lab_pin.sym} 20 2010 0 1 {name=l74 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 2070 0 1 {name=l75 sig_type=std_logic lab=hold_p_masking}
C {devices/lab_pin.sym} 20 2040 0 1 {name=l76 sig_type=std_logic lab=VDD}
T {W 0.2u: holds only while LE is low} 90 2030 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2150 0 0 {name=Mp_hold_masking_clock
l=0.13u
w=0.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 2150 0 0 {name=l77 sig_type=std_logic lab=LE}
C {devices/lab_pin.sym} 20 2120 0 1 {name=l78 sig_type=std_logic lab=hold_p_masking}
C {devices/lab_pin.sym} 20 2180 0 1 {name=l79 sig_type=std_logic lab=masking}
C {devices/lab_pin.sym} 20 2150 0 1 {name=l80 sig_type=std_logic lab=VDD}
T {W 0.2u: off while LE is high} 90 2140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2260 0 0 {name=Mn_hold_masking_clock
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 2260 0 0 {name=l81 sig_type=std_logic lab=enable_n}
C {devices/lab_pin.sym} 20 2230 0 1 {name=l82 sig_type=std_logic lab=masking}
C {devices/lab_pin.sym} 20 2290 0 1 {name=l83 sig_type=std_logic lab=hold_n_masking}
C {devices/lab_pin.sym} 20 2260 0 1 {name=l84 sig_type=std_logic lab=VSS}
T {W 0.15u: off while LE is high} 90 2250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2370 0 0 {name=Mn_hold_masking
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 2370 0 0 {name=l85 sig_type=std_logic lab=masking_n}
C {devices/lab_pin.sym} 20 2340 0 1 {name=l86 sig_type=std_logic lab=hold_n_masking}
C {devices/lab_pin.sym} 20 2400 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 2370 0 1 {name=l88 sig_type=std_logic lab=VSS}
T {W 0.15u: holds only while LE is low} 90 2360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2480 0 0 {name=Mp_mask
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 2480 0 0 {name=l89 sig_type=std_logic lab=masking_n}
C {devices/lab_pin.sym} 20 2450 0 1 {name=l90 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 2510 0 1 {name=l91 sig_type=std_logic lab=mask}
C {devices/lab_pin.sym} 20 2480 0 1 {name=l92 sig_type=std_logic lab=VDD}
T {W 0.6u: buffer, keeps the line logic off the latch node} 90 2470 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2590 0 0 {name=Mn_mask
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 2590 0 0 {name=l93 sig_type=std_logic lab=masking_n}
C {devices/lab_pin.sym} 20 2560 0 1 {name=l94 sig_type=std_logic lab=mask}
C {devices/lab_pin.sym} 20 2620 0 1 {name=l95 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 2590 0 1 {name=l96 sig_type=std_logic lab=VSS}
T {W 0.4u: buffer, keeps the line logic off the latch node} 90 2580 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2700 0 0 {name=Mp_mask_n
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 2700 0 0 {name=l97 sig_type=std_logic lab=mask}
C {devices/lab_pin.sym} 20 2670 0 1 {name=l98 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 2730 0 1 {name=l99 sig_type=std_logic lab=mask_n}
C {devices/lab_pin.sym} 20 2700 0 1 {name=l100 sig_type=std_logic lab=VDD}
T {W 0.6u: decode and keeper gates} 90 2690 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2810 0 0 {name=Mn_mask_n
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 2810 0 0 {name=l101 sig_type=std_logic lab=mask}
C {devices/lab_pin.sym} 20 2780 0 1 {name=l102 sig_type=std_logic lab=mask_n}
C {devices/lab_pin.sym} 20 2840 0 1 {name=l103 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 2810 0 1 {name=l104 sig_type=std_logic lab=VSS}
T {W 0.4u: decode and keeper gates} 90 2800 0 0 0.15 0.15 {}
T {line decode} 640 -90 0 0 0.3 0.3 {}
T {search pulls BIT for key 0 and NBIT for key 1, write pulls BIT for 0 and X and NBIT for 1 and X} 640 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 60 0 0 {name=Mp_search_bit_key
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 680 60 0 0 {name=l105 sig_type=std_logic lab=key}
C {devices/lab_pin.sym} 720 30 0 1 {name=l106 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 90 0 1 {name=l107 sig_type=std_logic lab=search_bit_m}
C {devices/lab_pin.sym} 720 60 0 1 {name=l108 sig_type=std_logic lab=VDD}
T {W 0.6u: series pair} 790 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 170 0 0 {name=Mp_search_bit_mask
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 680 170 0 0 {name=l109 sig_type=std_logic lab=mask}
C {devices/lab_pin.sym} 720 140 0 1 {name=l110 sig_type=std_logic lab=search_bit_m}
C {devices/lab_pin.sym} 720 200 0 1 {name=l111 sig_type=std_logic lab=search_bit}
C {devices/lab_pin.sym} 720 170 0 1 {name=l112 sig_type=std_logic lab=VDD}
T {W 0.6u: series pair} 790 160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 280 0 0 {name=Mn_search_bit_key
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 680 280 0 0 {name=l113 sig_type=std_logic lab=key}
C {devices/lab_pin.sym} 720 250 0 1 {name=l114 sig_type=std_logic lab=search_bit}
C {devices/lab_pin.sym} 720 310 0 1 {name=l115 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 280 0 1 {name=l116 sig_type=std_logic lab=VSS}
T {W 0.3u: settles long before SE} 790 270 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 390 0 0 {name=Mn_search_bit_mask
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 680 390 0 0 {name=l117 sig_type=std_logic lab=mask}
C {devices/lab_pin.sym} 720 360 0 1 {name=l118 sig_type=std_logic lab=search_bit}
C {devices/lab_pin.sym} 720 420 0 1 {name=l119 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 390 0 1 {name=l120 sig_type=std_logic lab=VSS}
T {W 0.3u: settles long before SE} 790 380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 500 0 0 {name=Mp_write_bit_key
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 680 500 0 0 {name=l121 sig_type=std_logic lab=key}
C {devices/lab_pin.sym} 720 470 0 1 {name=l122 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 530 0 1 {name=l123 sig_type=std_logic lab=write_bit}
C {devices/lab_pin.sym} 720 500 0 1 {name=l124 sig_type=std_logic lab=VDD}
T {W 0.3u: settles long before WE} 790 490 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 610 0 0 {name=Mp_write_bit_mask
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 680 610 0 0 {name=l125 sig_type=std_logic lab=mask_n}
C {devices/lab_pin.sym} 720 580 0 1 {name=l126 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 640 0 1 {name=l127 sig_type=std_logic lab=write_bit}
C {devices/lab_pin.sym} 720 610 0 1 {name=l128 sig_type=std_logic lab=VDD}
T {W 0.3u: settles long before WE} 790 600 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 720 0 0 {name=Mn_write_bit_key
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 680 720 0 0 {name=l129 sig_type=std_logic lab=key}
C {devices/lab_pin.sym} 720 690 0 1 {name=l130 sig_type=std_logic lab=write_bit}
C {devices/lab_pin.sym} 720 750 0 1 {name=l131 sig_type=std_logic lab=write_bit_m}
C {devices/lab_pin.sym} 720 720 0 1 {name=l132 sig_type=std_logic lab=VSS}
T {W 0.6u: series pair} 790 710 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 830 0 0 {name=Mn_write_bit_mask
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 680 830 0 0 {name=l133 sig_type=std_logic lab=mask_n}
C {devices/lab_pin.sym} 720 800 0 1 {name=l134 sig_type=std_logic lab=write_bit_m}
C {devices/lab_pin.sym} 720 860 0 1 {name=l135 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 830 0 1 {name=l136 sig_type=std_logic lab=VSS}
T {W 0.6u: series pair} 790 820 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 940 0 0 {name=Mp_search_nbit_key
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 680 940 0 0 {name=l137 sig_type=std_logic lab=key_n}
C {devices/lab_pin.sym} 720 910 0 1 {name=l138 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 970 0 1 {name=l139 sig_type=std_logic lab=search_nbit_m}
C {devices/lab_pin.sym} 720 940 0 1 {name=l140 sig_type=std_logic lab=VDD}
T {W 0.6u: series pair} 790 930 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1050 0 0 {name=Mp_search_nbit_mask
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 680 1050 0 0 {name=l141 sig_type=std_logic lab=mask}
C {devices/lab_pin.sym} 720 1020 0 1 {name=l142 sig_type=std_logic lab=search_nbit_m}
C {devices/lab_pin.sym} 720 1080 0 1 {name=l143 sig_type=std_logic lab=search_nbit}
C {devices/lab_pin.sym} 720 1050 0 1 {name=l144 sig_type=std_logic lab=VDD}
T {W 0.6u: series pair} 790 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1160 0 0 {name=Mn_search_nbit_key
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 680 1160 0 0 {name=l145 sig_type=std_logic lab=key_n}
C {devices/lab_pin.sym} 720 1130 0 1 {name=l146 sig_type=std_logic lab=search_nbit}
C {devices/lab_pin.sym} 720 1190 0 1 {name=l147 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 1160 0 1 {name=l148 sig_type=std_logic lab=VSS}
T {W 0.3u: settles long before SE} 790 1150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1270 0 0 {name=Mn_search_nbit_mask
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 680 1270 0 0 {name=l149 sig_type=std_logic lab=mask}
C {devices/lab_pin.sym} 720 1240 0 1 {name=l150 sig_type=std_logic lab=search_nbit}
C {devices/lab_pin.sym} 720 1300 0 1 {name=l151 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 1270 0 1 {name=l152 sig_type=std_logic lab=VSS}
T {W 0.3u: settles long before SE} 790 1260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1380 0 0 {name=Mp_write_nbit_key
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 680 1380 0 0 {name=l153 sig_type=std_logic lab=key_n}
C {devices/lab_pin.sym} 720 1350 0 1 {name=l154 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 1410 0 1 {name=l155 sig_type=std_logic lab=write_nbit}
C {devices/lab_pin.sym} 720 1380 0 1 {name=l156 sig_type=std_logic lab=VDD}
T {W 0.3u: settles long before WE} 790 1370 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1490 0 0 {name=Mp_write_nbit_mask
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 680 1490 0 0 {name=l157 sig_type=std_logic lab=mask_n}
C {devices/lab_pin.sym} 720 1460 0 1 {name=l158 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 1520 0 1 {name=l159 sig_type=std_logic lab=write_nbit}
C {devices/lab_pin.sym} 720 1490 0 1 {name=l160 sig_type=std_logic lab=VDD}
T {W 0.3u: settles long before WE} 790 1480 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1600 0 0 {name=Mn_write_nbit_key
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 680 1600 0 0 {name=l161 sig_type=std_logic lab=key_n}
C {devices/lab_pin.sym} 720 1570 0 1 {name=l162 sig_type=std_logic lab=write_nbit}
C {devices/lab_pin.sym} 720 1630 0 1 {name=l163 sig_type=std_logic lab=write_nbit_m}
C {devices/lab_pin.sym} 720 1600 0 1 {name=l164 sig_type=std_logic lab=VSS}
T {W 0.6u: series pair} 790 1590 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1710 0 0 {name=Mn_write_nbit_mask
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 680 1710 0 0 {name=l165 sig_type=std_logic lab=mask_n}
C {devices/lab_pin.sym} 720 1680 0 1 {name=l166 sig_type=std_logic lab=write_nbit_m}
C {devices/lab_pin.sym} 720 1740 0 1 {name=l167 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 1710 0 1 {name=l168 sig_type=std_logic lab=VSS}
T {W 0.6u: series pair} 790 1700 0 0 0.15 0.15 {}
T {pull-down gates} 1340 -90 0 0 0.3 0.3 {}
T {pull = (SE and search) or (WE and write), as two NANDs into a third} 1340 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 60 0 0 {name=Mp_search_bit_n
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 60 0 0 {name=l169 sig_type=std_logic lab=SE}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l170 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1420 90 0 1 {name=l171 sig_type=std_logic lab=search_bit_n}
C {devices/lab_pin.sym} 1420 60 0 1 {name=l172 sig_type=std_logic lab=VDD}
T {W 1u: pull-down off soon after SE falls} 1490 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 170 0 0 {name=Mp_search_bit_n_hold
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 170 0 0 {name=l173 sig_type=std_logic lab=search_bit}
C {devices/lab_pin.sym} 1420 140 0 1 {name=l174 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1420 200 0 1 {name=l175 sig_type=std_logic lab=search_bit_n}
C {devices/lab_pin.sym} 1420 170 0 1 {name=l176 sig_type=std_logic lab=VDD}
T {W 0.3u: holds the level between cycles} 1490 160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 280 0 0 {name=Mn_search_bit_n
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 280 0 0 {name=l177 sig_type=std_logic lab=SE}
C {devices/lab_pin.sym} 1420 250 0 1 {name=l178 sig_type=std_logic lab=search_bit_n}
C {devices/lab_pin.sym} 1420 310 0 1 {name=l179 sig_type=std_logic lab=search_bit_s}
C {devices/lab_pin.sym} 1420 280 0 1 {name=l180 sig_type=std_logic lab=VSS}
T {W 1u: small SE load} 1490 270 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 390 0 0 {name=Mn_search_bit_n_select
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 390 0 0 {name=l181 sig_type=std_logic lab=search_bit}
C {devices/lab_pin.sym} 1420 360 0 1 {name=l182 sig_type=std_logic lab=search_bit_s}
C {devices/lab_pin.sym} 1420 420 0 1 {name=l183 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 390 0 1 {name=l184 sig_type=std_logic lab=VSS}
T {W 1u: as the SE device} 1490 380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 500 0 0 {name=Mp_write_bit_n
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 500 0 0 {name=l185 sig_type=std_logic lab=WE}
C {devices/lab_pin.sym} 1420 470 0 1 {name=l186 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1420 530 0 1 {name=l187 sig_type=std_logic lab=write_bit_n}
C {devices/lab_pin.sym} 1420 500 0 1 {name=l188 sig_type=std_logic lab=VDD}
T {W 0.6u: pull-down off soon after WE falls} 1490 490 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 610 0 0 {name=Mp_write_bit_n_hold
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 610 0 0 {name=l189 sig_type=std_logic lab=write_bit}
C {devices/lab_pin.sym} 1420 580 0 1 {name=l190 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1420 640 0 1 {name=l191 sig_type=std_logic lab=write_bit_n}
C {devices/lab_pin.sym} 1420 610 0 1 {name=l192 sig_type=std_logic lab=VDD}
T {W 0.3u: holds the level between cycles} 1490 600 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 720 0 0 {name=Mn_write_bit_n
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 720 0 0 {name=l193 sig_type=std_logic lab=WE}
C {devices/lab_pin.sym} 1420 690 0 1 {name=l194 sig_type=std_logic lab=write_bit_n}
C {devices/lab_pin.sym} 1420 750 0 1 {name=l195 sig_type=std_logic lab=write_bit_s}
C {devices/lab_pin.sym} 1420 720 0 1 {name=l196 sig_type=std_logic lab=VSS}
T {W 2u: write-down on soon after WE, no SE load} 1490 710 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 830 0 0 {name=Mn_write_bit_n_select
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 830 0 0 {name=l197 sig_type=std_logic lab=write_bit}
C {devices/lab_pin.sym} 1420 800 0 1 {name=l198 sig_type=std_logic lab=write_bit_s}
C {devices/lab_pin.sym} 1420 860 0 1 {name=l199 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 830 0 1 {name=l200 sig_type=std_logic lab=VSS}
T {W 2u: as the WE device} 1490 820 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 940 0 0 {name=Mp_pull_bit_search
l=0.13u
w=2.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 940 0 0 {name=l201 sig_type=std_logic lab=search_bit_n}
C {devices/lab_pin.sym} 1420 910 0 1 {name=l202 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1420 970 0 1 {name=l203 sig_type=std_logic lab=pull_bit}
C {devices/lab_pin.sym} 1420 940 0 1 {name=l204 sig_type=std_logic lab=VDD}
T {W 2.5u: line at VDD/2 within 0.13 ns of SE at tt} 1490 930 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1050 0 0 {name=Mp_pull_bit_write
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 1050 0 0 {name=l205 sig_type=std_logic lab=write_bit_n}
C {devices/lab_pin.sym} 1420 1020 0 1 {name=l206 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1420 1080 0 1 {name=l207 sig_type=std_logic lab=pull_bit}
C {devices/lab_pin.sym} 1420 1050 0 1 {name=l208 sig_type=std_logic lab=VDD}
T {W 4u: lines written within 0.3 ns of WE at ss_cold} 1490 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1160 0 0 {name=Mn_pull_bit_search
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 1160 0 0 {name=l209 sig_type=std_logic lab=search_bit_n}
C {devices/lab_pin.sym} 1420 1130 0 1 {name=l210 sig_type=std_logic lab=pull_bit}
C {devices/lab_pin.sym} 1420 1190 0 1 {name=l211 sig_type=std_logic lab=pull_bit_s}
C {devices/lab_pin.sym} 1420 1160 0 1 {name=l212 sig_type=std_logic lab=VSS}
T {W 2u: pull-down released before the precharge} 1490 1150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1270 0 0 {name=Mn_pull_bit_write
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 1270 0 0 {name=l213 sig_type=std_logic lab=write_bit_n}
C {devices/lab_pin.sym} 1420 1240 0 1 {name=l214 sig_type=std_logic lab=pull_bit_s}
C {devices/lab_pin.sym} 1420 1300 0 1 {name=l215 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 1270 0 1 {name=l216 sig_type=std_logic lab=VSS}
T {W 2u: pull-down released before the precharge} 1490 1260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1380 0 0 {name=Mp_search_nbit_n
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 1380 0 0 {name=l217 sig_type=std_logic lab=SE}
C {devices/lab_pin.sym} 1420 1350 0 1 {name=l218 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1420 1410 0 1 {name=l219 sig_type=std_logic lab=search_nbit_n}
C {devices/lab_pin.sym} 1420 1380 0 1 {name=l220 sig_type=std_logic lab=VDD}
T {W 1u: pull-down off soon after SE falls} 1490 1370 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1490 0 0 {name=Mp_search_nbit_n_hold
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 1490 0 0 {name=l221 sig_type=std_logic lab=search_nbit}
C {devices/lab_pin.sym} 1420 1460 0 1 {name=l222 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1420 1520 0 1 {name=l223 sig_type=std_logic lab=search_nbit_n}
C {devices/lab_pin.sym} 1420 1490 0 1 {name=l224 sig_type=std_logic lab=VDD}
T {W 0.3u: holds the level between cycles} 1490 1480 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1600 0 0 {name=Mn_search_nbit_n
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 1600 0 0 {name=l225 sig_type=std_logic lab=SE}
C {devices/lab_pin.sym} 1420 1570 0 1 {name=l226 sig_type=std_logic lab=search_nbit_n}
C {devices/lab_pin.sym} 1420 1630 0 1 {name=l227 sig_type=std_logic lab=search_nbit_s}
C {devices/lab_pin.sym} 1420 1600 0 1 {name=l228 sig_type=std_logic lab=VSS}
T {W 1u: small SE load} 1490 1590 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1710 0 0 {name=Mn_search_nbit_n_select
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 1710 0 0 {name=l229 sig_type=std_logic lab=search_nbit}
C {devices/lab_pin.sym} 1420 1680 0 1 {name=l230 sig_type=std_logic lab=search_nbit_s}
C {devices/lab_pin.sym} 1420 1740 0 1 {name=l231 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 1710 0 1 {name=l232 sig_type=std_logic lab=VSS}
T {W 1u: as the SE device} 1490 1700 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1820 0 0 {name=Mp_write_nbit_n
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 1820 0 0 {name=l233 sig_type=std_logic lab=WE}
C {devices/lab_pin.sym} 1420 1790 0 1 {name=l234 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1420 1850 0 1 {name=l235 sig_type=std_logic lab=write_nbit_n}
C {devices/lab_pin.sym} 1420 1820 0 1 {name=l236 sig_type=std_logic lab=VDD}
T {W 0.6u: pull-down off soon after WE falls} 1490 1810 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1930 0 0 {name=Mp_write_nbit_n_hold
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 1930 0 0 {name=l237 sig_type=std_logic lab=write_nbit}
C {devices/lab_pin.sym} 1420 1900 0 1 {name=l238 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1420 1960 0 1 {name=l239 sig_type=std_logic lab=write_nbit_n}
C {devices/lab_pin.sym} 1420 1930 0 1 {name=l240 sig_type=std_logic lab=VDD}
T {W 0.3u: holds the level between cycles} 1490 1920 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 2040 0 0 {name=Mn_write_nbit_n
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 2040 0 0 {name=l241 sig_type=std_logic lab=WE}
C {devices/lab_pin.sym} 1420 2010 0 1 {name=l242 sig_type=std_logic lab=write_nbit_n}
C {devices/lab_pin.sym} 1420 2070 0 1 {name=l243 sig_type=std_logic lab=write_nbit_s}
C {devices/lab_pin.sym} 1420 2040 0 1 {name=l244 sig_type=std_logic lab=VSS}
T {W 2u: write-down on soon after WE, no SE load} 1490 2030 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 2150 0 0 {name=Mn_write_nbit_n_select
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 2150 0 0 {name=l245 sig_type=std_logic lab=write_nbit}
C {devices/lab_pin.sym} 1420 2120 0 1 {name=l246 sig_type=std_logic lab=write_nbit_s}
C {devices/lab_pin.sym} 1420 2180 0 1 {name=l247 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 2150 0 1 {name=l248 sig_type=std_logic lab=VSS}
T {W 2u: as the WE device} 1490 2140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 2260 0 0 {name=Mp_pull_nbit_search
l=0.13u
w=2.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 2260 0 0 {name=l249 sig_type=std_logic lab=search_nbit_n}
C {devices/lab_pin.sym} 1420 2230 0 1 {name=l250 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1420 2290 0 1 {name=l251 sig_type=std_logic lab=pull_nbit}
C {devices/lab_pin.sym} 1420 2260 0 1 {name=l252 sig_type=std_logic lab=VDD}
T {W 2.5u: line at VDD/2 within 0.13 ns of SE at tt} 1490 2250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 2370 0 0 {name=Mp_pull_nbit_write
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 2370 0 0 {name=l253 sig_type=std_logic lab=write_nbit_n}
C {devices/lab_pin.sym} 1420 2340 0 1 {name=l254 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1420 2400 0 1 {name=l255 sig_type=std_logic lab=pull_nbit}
C {devices/lab_pin.sym} 1420 2370 0 1 {name=l256 sig_type=std_logic lab=VDD}
T {W 4u: lines written within 0.3 ns of WE at ss_cold} 1490 2360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 2480 0 0 {name=Mn_pull_nbit_search
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 2480 0 0 {name=l257 sig_type=std_logic lab=search_nbit_n}
C {devices/lab_pin.sym} 1420 2450 0 1 {name=l258 sig_type=std_logic lab=pull_nbit}
C {devices/lab_pin.sym} 1420 2510 0 1 {name=l259 sig_type=std_logic lab=pull_nbit_s}
C {devices/lab_pin.sym} 1420 2480 0 1 {name=l260 sig_type=std_logic lab=VSS}
T {W 2u: pull-down released before the precharge} 1490 2470 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 2590 0 0 {name=Mn_pull_nbit_write
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 2590 0 0 {name=l261 sig_type=std_logic lab=write_nbit_n}
C {devices/lab_pin.sym} 1420 2560 0 1 {name=l262 sig_type=std_logic lab=pull_nbit_s}
C {devices/lab_pin.sym} 1420 2620 0 1 {name=l263 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 2590 0 1 {name=l264 sig_type=std_logic lab=VSS}
T {W 2u: pull-down released before the precharge} 1490 2580 0 0 0.15 0.15 {}
T {keeper gates} 2040 -90 0 0 0.3 0.3 {}
T {keep_n falls in a search where its line is held and floats high where the line is pulled} 2040 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 60 0 0 {name=Mp_keep_off_bit
l=0.13u
w=1.8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2080 60 0 0 {name=l265 sig_type=std_logic lab=SE}
C {devices/lab_pin.sym} 2120 30 0 1 {name=l266 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2120 90 0 1 {name=l267 sig_type=std_logic lab=keep_bit_n}
C {devices/lab_pin.sym} 2120 60 0 1 {name=l268 sig_type=std_logic lab=VDD}
T {W 1.8u: keeper off within 0.1 ns of SE falling} 2190 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 170 0 0 {name=Mp_keep_off_nbit
l=0.13u
w=1.8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2080 170 0 0 {name=l269 sig_type=std_logic lab=SE}
C {devices/lab_pin.sym} 2120 140 0 1 {name=l270 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2120 200 0 1 {name=l271 sig_type=std_logic lab=keep_nbit_n}
C {devices/lab_pin.sym} 2120 170 0 1 {name=l272 sig_type=std_logic lab=VDD}
T {W 1.8u: keeper off within 0.1 ns of SE falling} 2190 160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 280 0 0 {name=Mn_keep_bit
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2080 280 0 0 {name=l273 sig_type=std_logic lab=key}
C {devices/lab_pin.sym} 2120 250 0 1 {name=l274 sig_type=std_logic lab=keep_bit_n}
C {devices/lab_pin.sym} 2120 310 0 1 {name=l275 sig_type=std_logic lab=keep_s}
C {devices/lab_pin.sym} 2120 280 0 1 {name=l276 sig_type=std_logic lab=VSS}
T {W 0.6u: keeper on within 0.1 ns of SE} 2190 270 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 390 0 0 {name=Mn_keep_nbit
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2080 390 0 0 {name=l277 sig_type=std_logic lab=key_n}
C {devices/lab_pin.sym} 2120 360 0 1 {name=l278 sig_type=std_logic lab=keep_nbit_n}
C {devices/lab_pin.sym} 2120 420 0 1 {name=l279 sig_type=std_logic lab=keep_s}
C {devices/lab_pin.sym} 2120 390 0 1 {name=l280 sig_type=std_logic lab=VSS}
T {W 0.6u: keeper on within 0.1 ns of SE} 2190 380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 500 0 0 {name=Mn_keep_mask
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2080 500 0 0 {name=l281 sig_type=std_logic lab=mask}
C {devices/lab_pin.sym} 2120 470 0 1 {name=l282 sig_type=std_logic lab=keep_bit_n}
C {devices/lab_pin.sym} 2120 530 0 1 {name=l283 sig_type=std_logic lab=keep_nbit_n}
C {devices/lab_pin.sym} 2120 500 0 1 {name=l284 sig_type=std_logic lab=VSS}
T {W 0.6u: joins both gates for X} 2190 490 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 610 0 0 {name=Mn_keep_search
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2080 610 0 0 {name=l285 sig_type=std_logic lab=SE}
C {devices/lab_pin.sym} 2120 580 0 1 {name=l286 sig_type=std_logic lab=keep_s}
C {devices/lab_pin.sym} 2120 640 0 1 {name=l287 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2120 610 0 1 {name=l288 sig_type=std_logic lab=VSS}
T {W 0.8u: carries one or both keeper gates} 2190 600 0 0 0.15 0.15 {}
T {write-up gates} 2740 -90 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 60 0 0 {name=Mp_up_off_bit
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2780 60 0 0 {name=l289 sig_type=std_logic lab=WE}
C {devices/lab_pin.sym} 2820 30 0 1 {name=l290 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2820 90 0 1 {name=l291 sig_type=std_logic lab=up_bit_n}
C {devices/lab_pin.sym} 2820 60 0 1 {name=l292 sig_type=std_logic lab=VDD}
T {W 0.6u: write-up off soon after WE falls} 2890 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 170 0 0 {name=Mp_up_off_nbit
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2780 170 0 0 {name=l293 sig_type=std_logic lab=WE}
C {devices/lab_pin.sym} 2820 140 0 1 {name=l294 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2820 200 0 1 {name=l295 sig_type=std_logic lab=up_nbit_n}
C {devices/lab_pin.sym} 2820 170 0 1 {name=l296 sig_type=std_logic lab=VDD}
T {W 0.6u: write-up off soon after WE falls} 2890 160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 280 0 0 {name=Mn_up_bit
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2780 280 0 0 {name=l297 sig_type=std_logic lab=key}
C {devices/lab_pin.sym} 2820 250 0 1 {name=l298 sig_type=std_logic lab=up_bit_n}
C {devices/lab_pin.sym} 2820 310 0 1 {name=l299 sig_type=std_logic lab=up_s}
C {devices/lab_pin.sym} 2820 280 0 1 {name=l300 sig_type=std_logic lab=VSS}
T {W 1.5u: write-up on within 0.1 ns of WE} 2890 270 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 390 0 0 {name=Mn_up_nbit
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2780 390 0 0 {name=l301 sig_type=std_logic lab=key_n}
C {devices/lab_pin.sym} 2820 360 0 1 {name=l302 sig_type=std_logic lab=up_nbit_n}
C {devices/lab_pin.sym} 2820 420 0 1 {name=l303 sig_type=std_logic lab=up_s}
C {devices/lab_pin.sym} 2820 390 0 1 {name=l304 sig_type=std_logic lab=VSS}
T {W 1.5u: write-up on within 0.1 ns of WE} 2890 380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 500 0 0 {name=Mn_up_write
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2780 500 0 0 {name=l305 sig_type=std_logic lab=WE}
C {devices/lab_pin.sym} 2820 470 0 1 {name=l306 sig_type=std_logic lab=up_s}
C {devices/lab_pin.sym} 2820 530 0 1 {name=l307 sig_type=std_logic lab=up_m}
C {devices/lab_pin.sym} 2820 500 0 1 {name=l308 sig_type=std_logic lab=VSS}
T {W 1.5u: write-up on within 0.1 ns of WE} 2890 490 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 610 0 0 {name=Mn_up_mask
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2780 610 0 0 {name=l309 sig_type=std_logic lab=mask_n}
C {devices/lab_pin.sym} 2820 580 0 1 {name=l310 sig_type=std_logic lab=up_m}
C {devices/lab_pin.sym} 2820 640 0 1 {name=l311 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2820 610 0 1 {name=l312 sig_type=std_logic lab=VSS}
T {W 1.5u: no write-up for X} 2890 600 0 0 0.15 0.15 {}
T {line drivers} 3440 -90 0 0 0.3 0.3 {}
T {one pull-down a line serves the search and the write low, so the line carries one drain} 3440 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 60 0 0 {name=Mprecharge_bit
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3480 60 0 0 {name=l313 sig_type=std_logic lab=PRE_N}
C {devices/lab_pin.sym} 3520 30 0 1 {name=l314 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3520 90 0 1 {name=l315 sig_type=std_logic lab=BIT}
C {devices/lab_pin.sym} 3520 60 0 1 {name=l316 sig_type=std_logic lab=VDD}
T {W 1.5u: line back to VDD within 1 ns of DONE at ss_cold} 3590 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 170 0 0 {name=Mprecharge_nbit
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3480 170 0 0 {name=l317 sig_type=std_logic lab=PRE_N}
C {devices/lab_pin.sym} 3520 140 0 1 {name=l318 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3520 200 0 1 {name=l319 sig_type=std_logic lab=NBIT}
C {devices/lab_pin.sym} 3520 170 0 1 {name=l320 sig_type=std_logic lab=VDD}
T {W 1.5u: line back to VDD within 1 ns of DONE at ss_cold} 3590 160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 280 0 0 {name=Mkeep_bit
l=0.13u
w=6u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3480 280 0 0 {name=l321 sig_type=std_logic lab=keep_bit_n}
C {devices/lab_pin.sym} 3520 250 0 1 {name=l322 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3520 310 0 1 {name=l323 sig_type=std_logic lab=BIT}
C {devices/lab_pin.sym} 3520 280 0 1 {name=l324 sig_type=std_logic lab=VDD}
T {W 6u: held line above 1.0 V under the spread-fill load at fs_hot} 3590 270 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 390 0 0 {name=Mkeep_nbit
l=0.13u
w=6u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3480 390 0 0 {name=l325 sig_type=std_logic lab=keep_nbit_n}
C {devices/lab_pin.sym} 3520 360 0 1 {name=l326 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3520 420 0 1 {name=l327 sig_type=std_logic lab=NBIT}
C {devices/lab_pin.sym} 3520 390 0 1 {name=l328 sig_type=std_logic lab=VDD}
T {W 6u: held line above 1.0 V under the spread-fill load at fs_hot} 3590 380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 500 0 0 {name=Mup_bit
l=0.13u
w=18u
ng=6
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3480 500 0 0 {name=l329 sig_type=std_logic lab=up_bit_n}
C {devices/lab_pin.sym} 3520 470 0 1 {name=l330 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3520 530 0 1 {name=l331 sig_type=std_logic lab=BIT}
C {devices/lab_pin.sym} 3520 500 0 1 {name=l332 sig_type=std_logic lab=VDD}
T {W 18u: written high within 0.15 V of VDD against the bridges at fs_hot} 3590 490 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 610 0 0 {name=Mup_nbit
l=0.13u
w=18u
ng=6
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3480 610 0 0 {name=l333 sig_type=std_logic lab=up_nbit_n}
C {devices/lab_pin.sym} 3520 580 0 1 {name=l334 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3520 640 0 1 {name=l335 sig_type=std_logic lab=NBIT}
C {devices/lab_pin.sym} 3520 610 0 1 {name=l336 sig_type=std_logic lab=VDD}
T {W 18u: written high within 0.15 V of VDD against the bridges at fs_hot} 3590 600 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 720 0 0 {name=Mpull_bit
l=0.13u
w=12u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3480 720 0 0 {name=l337 sig_type=std_logic lab=pull_bit}
C {devices/lab_pin.sym} 3520 690 0 1 {name=l338 sig_type=std_logic lab=BIT}
C {devices/lab_pin.sym} 3520 750 0 1 {name=l339 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3520 720 0 1 {name=l340 sig_type=std_logic lab=VSS}
T {W 12u: column-case line within 70 mV at ss_cold, written low within 60 mV against 1 mA at fs_hot} 3590 710 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 830 0 0 {name=Mpull_nbit
l=0.13u
w=12u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3480 830 0 0 {name=l341 sig_type=std_logic lab=pull_nbit}
C {devices/lab_pin.sym} 3520 800 0 1 {name=l342 sig_type=std_logic lab=NBIT}
C {devices/lab_pin.sym} 3520 860 0 1 {name=l343 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3520 830 0 1 {name=l344 sig_type=std_logic lab=VSS}
T {W 12u: column-case line within 70 mV at ss_cold, written low within 60 mV against 1 mA at fs_hot} 3590 820 0 0 0.15 0.15 {}
