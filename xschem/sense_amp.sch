v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -200 0 0 {name=p1 lab=BIT}
C {devices/ipin.sym} -400 -170 0 0 {name=p2 lab=NBIT}
C {devices/ipin.sym} -400 -140 0 0 {name=p3 lab=VREF}
C {devices/ipin.sym} -400 -110 0 0 {name=p4 lab=SAE}
C {devices/opin.sym} -400 -80 0 0 {name=p5 lab=Q}
C {devices/opin.sym} -400 -50 0 0 {name=p6 lab=QM}
C {devices/iopin.sym} -400 -20 0 0 {name=p7 lab=VDD}
C {devices/iopin.sym} -400 10 0 0 {name=p8 lab=VSS}
T {tail} -60 -90 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=Mtail
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 2 0 {name=l1 lab=tail}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=SAE}
C {devices/lab_pin.sym} 20 30 2 0 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 20 0 2 0 {name=l4 lab=VSS}
T {W 2u: shared by both latches, decision in about 100 ps} 90 -10 0 0 0.15 0.15 {}
T {BIT latch} 640 -90 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 0 0 0 {name=Minput_bit
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 720 -30 2 0 {name=l5 lab=bit_x}
C {devices/lab_pin.sym} 680 0 0 0 {name=l6 lab=BIT}
C {devices/lab_pin.sym} 720 30 2 0 {name=l7 lab=tail}
C {devices/lab_pin.sym} 720 0 2 0 {name=l8 lab=VSS}
T {W 0.5u: offset small against 0.3 V} 790 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 110 0 0 {name=Minput_bit_ref
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 720 80 2 0 {name=l9 lab=ref_x}
C {devices/lab_pin.sym} 680 110 0 0 {name=l10 lab=VREF}
C {devices/lab_pin.sym} 720 140 2 0 {name=l11 lab=tail}
C {devices/lab_pin.sym} 720 110 2 0 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 220 0 0 {name=Mcross_bit_a
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 720 190 2 0 {name=l13 lab=high_bit}
C {devices/lab_pin.sym} 680 220 0 0 {name=l14 lab=low_bit}
C {devices/lab_pin.sym} 720 250 2 0 {name=l15 lab=bit_x}
C {devices/lab_pin.sym} 720 220 2 0 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 330 0 0 {name=Mcross_bit_b
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 720 300 2 0 {name=l17 lab=low_bit}
C {devices/lab_pin.sym} 680 330 0 0 {name=l18 lab=high_bit}
C {devices/lab_pin.sym} 720 360 2 0 {name=l19 lab=ref_x}
C {devices/lab_pin.sym} 720 330 2 0 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 440 0 0 {name=Mcross_bit_c
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 720 470 2 0 {name=l21 lab=high_bit}
C {devices/lab_pin.sym} 680 440 0 0 {name=l22 lab=low_bit}
C {devices/lab_pin.sym} 720 410 2 0 {name=l23 lab=VDD}
C {devices/lab_pin.sym} 720 440 2 0 {name=l24 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 550 0 0 {name=Mcross_bit_d
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 720 580 2 0 {name=l25 lab=low_bit}
C {devices/lab_pin.sym} 680 550 0 0 {name=l26 lab=high_bit}
C {devices/lab_pin.sym} 720 520 2 0 {name=l27 lab=VDD}
C {devices/lab_pin.sym} 720 550 2 0 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 660 0 0 {name=Mreset_bit_a
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 720 690 2 0 {name=l29 lab=high_bit}
C {devices/lab_pin.sym} 680 660 0 0 {name=l30 lab=SAE}
C {devices/lab_pin.sym} 720 630 2 0 {name=l31 lab=VDD}
C {devices/lab_pin.sym} 720 660 2 0 {name=l32 lab=VDD}
T {reset while SAE is low} 790 650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 770 0 0 {name=Mreset_bit_b
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 720 800 2 0 {name=l33 lab=low_bit}
C {devices/lab_pin.sym} 680 770 0 0 {name=l34 lab=SAE}
C {devices/lab_pin.sym} 720 740 2 0 {name=l35 lab=VDD}
C {devices/lab_pin.sym} 720 770 2 0 {name=l36 lab=VDD}
T {mask latch} 1340 -90 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=Minput_mask_bit
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 -30 2 0 {name=l37 lab=mask_x}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l38 lab=BIT}
C {devices/lab_pin.sym} 1420 30 2 0 {name=l39 lab=mask_s}
C {devices/lab_pin.sym} 1420 0 2 0 {name=l40 lab=VSS}
T {W 1u each: the stack matches 0.5u} 1490 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 110 0 0 {name=Minput_mask_nbit
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 80 2 0 {name=l41 lab=mask_s}
C {devices/lab_pin.sym} 1380 110 0 0 {name=l42 lab=NBIT}
C {devices/lab_pin.sym} 1420 140 2 0 {name=l43 lab=tail}
C {devices/lab_pin.sym} 1420 110 2 0 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 220 0 0 {name=Minput_mask_on
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 190 2 0 {name=l45 lab=refm_x}
C {devices/lab_pin.sym} 1380 220 0 0 {name=l46 lab=VDD}
C {devices/lab_pin.sym} 1420 250 2 0 {name=l47 lab=refm_s}
C {devices/lab_pin.sym} 1420 220 2 0 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 330 0 0 {name=Minput_mask_ref
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 300 2 0 {name=l49 lab=refm_s}
C {devices/lab_pin.sym} 1380 330 0 0 {name=l50 lab=VREF}
C {devices/lab_pin.sym} 1420 360 2 0 {name=l51 lab=tail}
C {devices/lab_pin.sym} 1420 330 2 0 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 440 0 0 {name=Mcross_mask_a
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 410 2 0 {name=l53 lab=neither_low}
C {devices/lab_pin.sym} 1380 440 0 0 {name=l54 lab=one_low}
C {devices/lab_pin.sym} 1420 470 2 0 {name=l55 lab=mask_x}
C {devices/lab_pin.sym} 1420 440 2 0 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 550 0 0 {name=Mcross_mask_b
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 520 2 0 {name=l57 lab=one_low}
C {devices/lab_pin.sym} 1380 550 0 0 {name=l58 lab=neither_low}
C {devices/lab_pin.sym} 1420 580 2 0 {name=l59 lab=refm_x}
C {devices/lab_pin.sym} 1420 550 2 0 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 660 0 0 {name=Mcross_mask_c
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 690 2 0 {name=l61 lab=neither_low}
C {devices/lab_pin.sym} 1380 660 0 0 {name=l62 lab=one_low}
C {devices/lab_pin.sym} 1420 630 2 0 {name=l63 lab=VDD}
C {devices/lab_pin.sym} 1420 660 2 0 {name=l64 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 770 0 0 {name=Mcross_mask_d
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 800 2 0 {name=l65 lab=one_low}
C {devices/lab_pin.sym} 1380 770 0 0 {name=l66 lab=neither_low}
C {devices/lab_pin.sym} 1420 740 2 0 {name=l67 lab=VDD}
C {devices/lab_pin.sym} 1420 770 2 0 {name=l68 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 880 0 0 {name=Mreone_low_a
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 910 2 0 {name=l69 lab=neither_low}
C {devices/lab_pin.sym} 1380 880 0 0 {name=l70 lab=SAE}
C {devices/lab_pin.sym} 1420 850 2 0 {name=l71 lab=VDD}
C {devices/lab_pin.sym} 1420 880 2 0 {name=l72 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 990 0 0 {name=Mreone_low_b
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 1020 2 0 {name=l73 lab=one_low}
C {devices/lab_pin.sym} 1380 990 0 0 {name=l74 lab=SAE}
C {devices/lab_pin.sym} 1420 960 2 0 {name=l75 lab=VDD}
C {devices/lab_pin.sym} 1420 990 2 0 {name=l76 lab=VDD}
T {output latches} 2040 -90 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 0 0 0 {name=Mset_q
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 30 2 0 {name=l77 lab=Q}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l78 lab=low_bit}
C {devices/lab_pin.sym} 2120 -30 2 0 {name=l79 lab=VDD}
C {devices/lab_pin.sym} 2120 0 2 0 {name=l80 lab=VDD}
T {Q = 1: BIT below VREF} 2190 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 110 0 0 {name=Mclear_q
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 140 2 0 {name=l81 lab=q_n}
C {devices/lab_pin.sym} 2080 110 0 0 {name=l82 lab=high_bit}
C {devices/lab_pin.sym} 2120 80 2 0 {name=l83 lab=VDD}
C {devices/lab_pin.sym} 2120 110 2 0 {name=l84 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 220 0 0 {name=Mp_q
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 250 2 0 {name=l85 lab=Q}
C {devices/lab_pin.sym} 2080 220 0 0 {name=l86 lab=q_n}
C {devices/lab_pin.sym} 2120 190 2 0 {name=l87 lab=VDD}
C {devices/lab_pin.sym} 2120 220 2 0 {name=l88 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 330 0 0 {name=Mn_q
l=0.3u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 300 2 0 {name=l89 lab=Q}
C {devices/lab_pin.sym} 2080 330 0 0 {name=l90 lab=q_n}
C {devices/lab_pin.sym} 2120 360 2 0 {name=l91 lab=VSS}
C {devices/lab_pin.sym} 2120 330 2 0 {name=l92 lab=VSS}
T {L 0.3u: overwritten by the 1u PMOS} 2190 320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 440 0 0 {name=Mp_q_n
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 470 2 0 {name=l93 lab=q_n}
C {devices/lab_pin.sym} 2080 440 0 0 {name=l94 lab=Q}
C {devices/lab_pin.sym} 2120 410 2 0 {name=l95 lab=VDD}
C {devices/lab_pin.sym} 2120 440 2 0 {name=l96 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 550 0 0 {name=Mn_q_n
l=0.3u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 520 2 0 {name=l97 lab=q_n}
C {devices/lab_pin.sym} 2080 550 0 0 {name=l98 lab=Q}
C {devices/lab_pin.sym} 2120 580 2 0 {name=l99 lab=VSS}
C {devices/lab_pin.sym} 2120 550 2 0 {name=l100 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 660 0 0 {name=Mset_qm
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 690 2 0 {name=l101 lab=QM}
C {devices/lab_pin.sym} 2080 660 0 0 {name=l102 lab=neither_low}
C {devices/lab_pin.sym} 2120 630 2 0 {name=l103 lab=VDD}
C {devices/lab_pin.sym} 2120 660 2 0 {name=l104 lab=VDD}
T {QM = 1: neither line discharged} 2190 650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 770 0 0 {name=Mclear_qm
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 800 2 0 {name=l105 lab=qm_n}
C {devices/lab_pin.sym} 2080 770 0 0 {name=l106 lab=one_low}
C {devices/lab_pin.sym} 2120 740 2 0 {name=l107 lab=VDD}
C {devices/lab_pin.sym} 2120 770 2 0 {name=l108 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 880 0 0 {name=Mp_qm
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 910 2 0 {name=l109 lab=QM}
C {devices/lab_pin.sym} 2080 880 0 0 {name=l110 lab=qm_n}
C {devices/lab_pin.sym} 2120 850 2 0 {name=l111 lab=VDD}
C {devices/lab_pin.sym} 2120 880 2 0 {name=l112 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 990 0 0 {name=Mn_qm
l=0.3u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 960 2 0 {name=l113 lab=QM}
C {devices/lab_pin.sym} 2080 990 0 0 {name=l114 lab=qm_n}
C {devices/lab_pin.sym} 2120 1020 2 0 {name=l115 lab=VSS}
C {devices/lab_pin.sym} 2120 990 2 0 {name=l116 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1100 0 0 {name=Mp_qm_n
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 1130 2 0 {name=l117 lab=qm_n}
C {devices/lab_pin.sym} 2080 1100 0 0 {name=l118 lab=QM}
C {devices/lab_pin.sym} 2120 1070 2 0 {name=l119 lab=VDD}
C {devices/lab_pin.sym} 2120 1100 2 0 {name=l120 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1210 0 0 {name=Mn_qm_n
l=0.3u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 1180 2 0 {name=l121 lab=qm_n}
C {devices/lab_pin.sym} 2080 1210 0 0 {name=l122 lab=QM}
C {devices/lab_pin.sym} 2120 1240 2 0 {name=l123 lab=VSS}
C {devices/lab_pin.sym} 2120 1210 2 0 {name=l124 lab=VSS}
