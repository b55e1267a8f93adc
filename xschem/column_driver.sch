v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -200 0 0 {name=p1 lab=D}
C {devices/ipin.sym} -400 -170 0 0 {name=p2 lab=M}
C {devices/ipin.sym} -400 -140 0 0 {name=p3 lab=CLK}
C {devices/ipin.sym} -400 -110 0 0 {name=p4 lab=PRE_N}
C {devices/ipin.sym} -400 -80 0 0 {name=p5 lab=SE}
C {devices/ipin.sym} -400 -50 0 0 {name=p6 lab=WE}
C {devices/iopin.sym} -400 -20 0 0 {name=p7 lab=BIT}
C {devices/iopin.sym} -400 10 0 0 {name=p8 lab=NBIT}
C {devices/iopin.sym} -400 40 0 0 {name=p9 lab=VDD}
C {devices/iopin.sym} -400 70 0 0 {name=p10 lab=VSS}
T {input latch} -60 -90 0 0 0.3 0.3 {}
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
C {sg13g2_pr/sg13_lv_nmos.sym} 0 220 0 0 {name=Mn_data
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 190 2 0 {name=l9 lab=data}
C {devices/lab_pin.sym} -20 220 0 0 {name=l10 lab=clk_n}
C {devices/lab_pin.sym} 20 250 2 0 {name=l11 lab=D}
C {devices/lab_pin.sym} 20 220 2 0 {name=l12 lab=VSS}
T {dynamic hold: at most the high half of the cycle} 90 210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 330 0 0 {name=Mp_data
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 360 2 0 {name=l13 lab=data}
C {devices/lab_pin.sym} -20 330 0 0 {name=l14 lab=CLK}
C {devices/lab_pin.sym} 20 300 2 0 {name=l15 lab=D}
C {devices/lab_pin.sym} 20 330 2 0 {name=l16 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 440 0 0 {name=Mp_data_n
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 470 2 0 {name=l17 lab=data_n}
C {devices/lab_pin.sym} -20 440 0 0 {name=l18 lab=data}
C {devices/lab_pin.sym} 20 410 2 0 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 20 440 2 0 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 550 0 0 {name=Mn_data_n
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 520 2 0 {name=l21 lab=data_n}
C {devices/lab_pin.sym} -20 550 0 0 {name=l22 lab=data}
C {devices/lab_pin.sym} 20 580 2 0 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 20 550 2 0 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 660 0 0 {name=Mn_mask
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 630 2 0 {name=l25 lab=mask}
C {devices/lab_pin.sym} -20 660 0 0 {name=l26 lab=clk_n}
C {devices/lab_pin.sym} 20 690 2 0 {name=l27 lab=M}
C {devices/lab_pin.sym} 20 660 2 0 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 770 0 0 {name=Mp_mask
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 800 2 0 {name=l29 lab=mask}
C {devices/lab_pin.sym} -20 770 0 0 {name=l30 lab=CLK}
C {devices/lab_pin.sym} 20 740 2 0 {name=l31 lab=M}
C {devices/lab_pin.sym} 20 770 2 0 {name=l32 lab=VDD}
T {key decode} 640 -90 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 0 0 0 {name=Mp_key_zero_0
l=0.13u
w=2.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 720 30 2 0 {name=l33 lab=key_zero_s0}
C {devices/lab_pin.sym} 680 0 0 0 {name=l34 lab=data}
C {devices/lab_pin.sym} 720 -30 2 0 {name=l35 lab=VDD}
C {devices/lab_pin.sym} 720 0 2 0 {name=l36 lab=VDD}
T {settles in the low half, drives 9.6u of key gate} 790 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 110 0 0 {name=Mp_key_zero_1
l=0.13u
w=2.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 720 140 2 0 {name=l37 lab=key_zero}
C {devices/lab_pin.sym} 680 110 0 0 {name=l38 lab=mask}
C {devices/lab_pin.sym} 720 80 2 0 {name=l39 lab=key_zero_s0}
C {devices/lab_pin.sym} 720 110 2 0 {name=l40 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 220 0 0 {name=Mn_key_zero_0
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 720 190 2 0 {name=l41 lab=key_zero}
C {devices/lab_pin.sym} 680 220 0 0 {name=l42 lab=data}
C {devices/lab_pin.sym} 720 250 2 0 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 720 220 2 0 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 330 0 0 {name=Mn_key_zero_1
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 720 300 2 0 {name=l45 lab=key_zero}
C {devices/lab_pin.sym} 680 330 0 0 {name=l46 lab=mask}
C {devices/lab_pin.sym} 720 360 2 0 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 720 330 2 0 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 440 0 0 {name=Mp_key_one_0
l=0.13u
w=2.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 720 470 2 0 {name=l49 lab=key_one_s0}
C {devices/lab_pin.sym} 680 440 0 0 {name=l50 lab=data_n}
C {devices/lab_pin.sym} 720 410 2 0 {name=l51 lab=VDD}
C {devices/lab_pin.sym} 720 440 2 0 {name=l52 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 550 0 0 {name=Mp_key_one_1
l=0.13u
w=2.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 720 580 2 0 {name=l53 lab=key_one}
C {devices/lab_pin.sym} 680 550 0 0 {name=l54 lab=mask}
C {devices/lab_pin.sym} 720 520 2 0 {name=l55 lab=key_one_s0}
C {devices/lab_pin.sym} 720 550 2 0 {name=l56 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 660 0 0 {name=Mn_key_one_0
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 720 630 2 0 {name=l57 lab=key_one}
C {devices/lab_pin.sym} 680 660 0 0 {name=l58 lab=data_n}
C {devices/lab_pin.sym} 720 690 2 0 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 720 660 2 0 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 770 0 0 {name=Mn_key_one_1
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 720 740 2 0 {name=l61 lab=key_one}
C {devices/lab_pin.sym} 680 770 0 0 {name=l62 lab=mask}
C {devices/lab_pin.sym} 720 800 2 0 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 720 770 2 0 {name=l64 lab=VSS}
T {precharge} 1340 -90 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=Mprecharge_bit
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 30 2 0 {name=l65 lab=BIT}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l66 lab=PRE_N}
C {devices/lab_pin.sym} 1420 -30 2 0 {name=l67 lab=VDD}
C {devices/lab_pin.sym} 1420 0 2 0 {name=l68 lab=VDD}
T {W 1.5u: 75 fF line back to VDD well inside 1.5 ns at fs_hot} 1490 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 110 0 0 {name=Mprecharge_nbit
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 140 2 0 {name=l69 lab=NBIT}
C {devices/lab_pin.sym} 1380 110 0 0 {name=l70 lab=PRE_N}
C {devices/lab_pin.sym} 1420 80 2 0 {name=l71 lab=VDD}
C {devices/lab_pin.sym} 1420 110 2 0 {name=l72 lab=VDD}
T {search pull-downs} 2040 -90 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 0 0 0 {name=Mp_search_n
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 30 2 0 {name=l73 lab=search_n}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l74 lab=SE}
C {devices/lab_pin.sym} 2120 -30 2 0 {name=l75 lab=VDD}
C {devices/lab_pin.sym} 2120 0 2 0 {name=l76 lab=VDD}
T {small load on the global SE} 2190 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 110 0 0 {name=Mn_search_n
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 80 2 0 {name=l77 lab=search_n}
C {devices/lab_pin.sym} 2080 110 0 0 {name=l78 lab=SE}
C {devices/lab_pin.sym} 2120 140 2 0 {name=l79 lab=VSS}
C {devices/lab_pin.sym} 2120 110 2 0 {name=l80 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 220 0 0 {name=Mp_search
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 250 2 0 {name=l81 lab=search}
C {devices/lab_pin.sym} 2080 220 0 0 {name=l82 lab=search_n}
C {devices/lab_pin.sym} 2120 190 2 0 {name=l83 lab=VDD}
C {devices/lab_pin.sym} 2120 220 2 0 {name=l84 lab=VDD}
T {2u/4u: 9.6u tail gate in about 30 ps} 2190 210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 330 0 0 {name=Mn_search
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 300 2 0 {name=l85 lab=search}
C {devices/lab_pin.sym} 2080 330 0 0 {name=l86 lab=search_n}
C {devices/lab_pin.sym} 2120 360 2 0 {name=l87 lab=VSS}
C {devices/lab_pin.sym} 2120 330 2 0 {name=l88 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 440 0 0 {name=Mkey_bit
l=0.13u
w=9.6u
ng=32
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 410 2 0 {name=l89 lab=BIT}
C {devices/lab_pin.sym} 2080 440 0 0 {name=l90 lab=key_zero}
C {devices/lab_pin.sym} 2120 470 2 0 {name=l91 lab=tail}
C {devices/lab_pin.sym} 2120 440 2 0 {name=l92 lab=VSS}
T {W 9.6u in 32 fingers, in series with the tail: the replica stack is two fingers of each} 2190 430 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 550 0 0 {name=Mkey_nbit
l=0.13u
w=9.6u
ng=32
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 520 2 0 {name=l93 lab=NBIT}
C {devices/lab_pin.sym} 2080 550 0 0 {name=l94 lab=key_one}
C {devices/lab_pin.sym} 2120 580 2 0 {name=l95 lab=tail}
C {devices/lab_pin.sym} 2120 550 2 0 {name=l96 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 660 0 0 {name=Mtail
l=0.13u
w=9.6u
ng=32
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 630 2 0 {name=l97 lab=tail}
C {devices/lab_pin.sym} 2080 660 0 0 {name=l98 lab=search}
C {devices/lab_pin.sym} 2120 690 2 0 {name=l99 lab=VSS}
C {devices/lab_pin.sym} 2120 660 2 0 {name=l100 lab=VSS}
T {write stage} 2740 -90 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 0 0 0 {name=Mp_write_n
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2820 30 2 0 {name=l101 lab=write_n}
C {devices/lab_pin.sym} 2780 0 0 0 {name=l102 lab=WE}
C {devices/lab_pin.sym} 2820 -30 2 0 {name=l103 lab=VDD}
C {devices/lab_pin.sym} 2820 0 2 0 {name=l104 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 110 0 0 {name=Mn_write_n
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2820 80 2 0 {name=l105 lab=write_n}
C {devices/lab_pin.sym} 2780 110 0 0 {name=l106 lab=WE}
C {devices/lab_pin.sym} 2820 140 2 0 {name=l107 lab=VSS}
C {devices/lab_pin.sym} 2820 110 2 0 {name=l108 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 220 0 0 {name=Mp_up_bit_0
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2820 250 2 0 {name=l109 lab=up_bit_n}
C {devices/lab_pin.sym} 2780 220 0 0 {name=l110 lab=WE}
C {devices/lab_pin.sym} 2820 190 2 0 {name=l111 lab=VDD}
C {devices/lab_pin.sym} 2820 220 2 0 {name=l112 lab=VDD}
T {3u stack: 110 fF PMOS gate down in about 80 ps} 2890 210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 330 0 0 {name=Mp_up_bit_1
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2820 360 2 0 {name=l113 lab=up_bit_n}
C {devices/lab_pin.sym} 2780 330 0 0 {name=l114 lab=key_one}
C {devices/lab_pin.sym} 2820 300 2 0 {name=l115 lab=VDD}
C {devices/lab_pin.sym} 2820 330 2 0 {name=l116 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 440 0 0 {name=Mn_up_bit_0
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2820 410 2 0 {name=l117 lab=up_bit_n}
C {devices/lab_pin.sym} 2780 440 0 0 {name=l118 lab=WE}
C {devices/lab_pin.sym} 2820 470 2 0 {name=l119 lab=up_bit_s0}
C {devices/lab_pin.sym} 2820 440 2 0 {name=l120 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 550 0 0 {name=Mn_up_bit_1
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2820 520 2 0 {name=l121 lab=up_bit_s0}
C {devices/lab_pin.sym} 2780 550 0 0 {name=l122 lab=key_one}
C {devices/lab_pin.sym} 2820 580 2 0 {name=l123 lab=VSS}
C {devices/lab_pin.sym} 2820 550 2 0 {name=l124 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 660 0 0 {name=Mp_up_nbit_0
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2820 690 2 0 {name=l125 lab=up_nbit_n}
C {devices/lab_pin.sym} 2780 660 0 0 {name=l126 lab=WE}
C {devices/lab_pin.sym} 2820 630 2 0 {name=l127 lab=VDD}
C {devices/lab_pin.sym} 2820 660 2 0 {name=l128 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 770 0 0 {name=Mp_up_nbit_1
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2820 800 2 0 {name=l129 lab=up_nbit_n}
C {devices/lab_pin.sym} 2780 770 0 0 {name=l130 lab=key_zero}
C {devices/lab_pin.sym} 2820 740 2 0 {name=l131 lab=VDD}
C {devices/lab_pin.sym} 2820 770 2 0 {name=l132 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 880 0 0 {name=Mn_up_nbit_0
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2820 850 2 0 {name=l133 lab=up_nbit_n}
C {devices/lab_pin.sym} 2780 880 0 0 {name=l134 lab=WE}
C {devices/lab_pin.sym} 2820 910 2 0 {name=l135 lab=up_nbit_s0}
C {devices/lab_pin.sym} 2820 880 2 0 {name=l136 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 990 0 0 {name=Mn_up_nbit_1
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2820 960 2 0 {name=l137 lab=up_nbit_s0}
C {devices/lab_pin.sym} 2780 990 0 0 {name=l138 lab=key_zero}
C {devices/lab_pin.sym} 2820 1020 2 0 {name=l139 lab=VSS}
C {devices/lab_pin.sym} 2820 990 2 0 {name=l140 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 1100 0 0 {name=Mp_down_bit_0
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2820 1130 2 0 {name=l141 lab=down_bit_s0}
C {devices/lab_pin.sym} 2780 1100 0 0 {name=l142 lab=write_n}
C {devices/lab_pin.sym} 2820 1070 2 0 {name=l143 lab=VDD}
C {devices/lab_pin.sym} 2820 1100 2 0 {name=l144 lab=VDD}
T {4u stack: 40 fF NMOS gate up in about 80 ps} 2890 1090 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 1210 0 0 {name=Mp_down_bit_1
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2820 1240 2 0 {name=l145 lab=down_bit}
C {devices/lab_pin.sym} 2780 1210 0 0 {name=l146 lab=key_one}
C {devices/lab_pin.sym} 2820 1180 2 0 {name=l147 lab=down_bit_s0}
C {devices/lab_pin.sym} 2820 1210 2 0 {name=l148 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1320 0 0 {name=Mn_down_bit_0
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2820 1290 2 0 {name=l149 lab=down_bit}
C {devices/lab_pin.sym} 2780 1320 0 0 {name=l150 lab=write_n}
C {devices/lab_pin.sym} 2820 1350 2 0 {name=l151 lab=VSS}
C {devices/lab_pin.sym} 2820 1320 2 0 {name=l152 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1430 0 0 {name=Mn_down_bit_1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2820 1400 2 0 {name=l153 lab=down_bit}
C {devices/lab_pin.sym} 2780 1430 0 0 {name=l154 lab=key_one}
C {devices/lab_pin.sym} 2820 1460 2 0 {name=l155 lab=VSS}
C {devices/lab_pin.sym} 2820 1430 2 0 {name=l156 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 1540 0 0 {name=Mp_down_nbit_0
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2820 1570 2 0 {name=l157 lab=down_nbit_s0}
C {devices/lab_pin.sym} 2780 1540 0 0 {name=l158 lab=write_n}
C {devices/lab_pin.sym} 2820 1510 2 0 {name=l159 lab=VDD}
C {devices/lab_pin.sym} 2820 1540 2 0 {name=l160 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 0 0 0 {name=Mp_down_nbit_1
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3520 30 2 0 {name=l161 lab=down_nbit}
C {devices/lab_pin.sym} 3480 0 0 0 {name=l162 lab=key_zero}
C {devices/lab_pin.sym} 3520 -30 2 0 {name=l163 lab=down_nbit_s0}
C {devices/lab_pin.sym} 3520 0 2 0 {name=l164 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 110 0 0 {name=Mn_down_nbit_0
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3520 80 2 0 {name=l165 lab=down_nbit}
C {devices/lab_pin.sym} 3480 110 0 0 {name=l166 lab=write_n}
C {devices/lab_pin.sym} 3520 140 2 0 {name=l167 lab=VSS}
C {devices/lab_pin.sym} 3520 110 2 0 {name=l168 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 220 0 0 {name=Mn_down_nbit_1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3520 190 2 0 {name=l169 lab=down_nbit}
C {devices/lab_pin.sym} 3480 220 0 0 {name=l170 lab=key_zero}
C {devices/lab_pin.sym} 3520 250 2 0 {name=l171 lab=VSS}
C {devices/lab_pin.sym} 3520 220 2 0 {name=l172 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 330 0 0 {name=Mwrite_up_bit
l=0.13u
w=64u
ng=32
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3520 360 2 0 {name=l173 lab=BIT}
C {devices/lab_pin.sym} 3480 330 0 0 {name=l174 lab=up_bit_n}
C {devices/lab_pin.sym} 3520 300 2 0 {name=l175 lab=VDD}
C {devices/lab_pin.sym} 3520 330 2 0 {name=l176 lab=VDD}
T {W 64u: 1 mA bridge within 50 mV at fs_hot, where the PMOS gives about 2 kOhm um} 3590 320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 440 0 0 {name=Mwrite_up_nbit
l=0.13u
w=64u
ng=32
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3520 470 2 0 {name=l177 lab=NBIT}
C {devices/lab_pin.sym} 3480 440 0 0 {name=l178 lab=up_nbit_n}
C {devices/lab_pin.sym} 3520 410 2 0 {name=l179 lab=VDD}
C {devices/lab_pin.sym} 3520 440 2 0 {name=l180 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 550 0 0 {name=Mwrite_down_bit
l=0.13u
w=24u
ng=12
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3520 520 2 0 {name=l181 lab=BIT}
C {devices/lab_pin.sym} 3480 550 0 0 {name=l182 lab=down_bit}
C {devices/lab_pin.sym} 3520 580 2 0 {name=l183 lab=VSS}
C {devices/lab_pin.sym} 3520 550 2 0 {name=l184 lab=VSS}
T {W 24u: 1 mA within 50 mV at fs_hot, about 0.7 kOhm um} 3590 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 660 0 0 {name=Mwrite_down_nbit
l=0.13u
w=24u
ng=12
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3520 630 2 0 {name=l185 lab=NBIT}
C {devices/lab_pin.sym} 3480 660 0 0 {name=l186 lab=down_nbit}
C {devices/lab_pin.sym} 3520 690 2 0 {name=l187 lab=VSS}
C {devices/lab_pin.sym} 3520 660 2 0 {name=l188 lab=VSS}
