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
T {tail and kickback} -60 -90 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=Mtail
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 0 0 0 {name=l1 sig_type=std_logic lab=SAE}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l2 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {W 1u: shared by both latches, a slow enough tail edge for the dummy to track} 90 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 110 0 0 {name=Mdummy
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 110 0 0 {name=l5 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 20 80 0 1 {name=l6 sig_type=std_logic lab=SAE}
C {devices/lab_pin.sym} 20 140 0 1 {name=l7 sig_type=std_logic lab=SAE}
C {devices/lab_pin.sym} 20 110 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {W 0.6u: gives back the channel charge the VREF inputs take as the tail falls, trip 0 to 25 mV below VREF at tt, ss_cold and fs_hot} 90 100 0 0 0.15 0.15 {}
T {Without the dummy the 32 VREF inputs pulled VREF down by about 0.25 V while the latches decided.} -60 200 0 0 0.15 0.15 {}
T {BIT latch} 640 -90 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 0 0 0 {name=Mbit_in
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 680 0 0 0 {name=l9 sig_type=std_logic lab=BIT}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l10 sig_type=std_logic lab=bit_x}
C {devices/lab_pin.sym} 720 30 0 1 {name=l11 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 720 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {W 0.4u: small VREF load, offset well inside 0.1 V} 790 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 110 0 0 {name=Mbit_ref
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 680 110 0 0 {name=l13 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 720 80 0 1 {name=l14 sig_type=std_logic lab=bit_ref_x}
C {devices/lab_pin.sym} 720 140 0 1 {name=l15 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 720 110 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {matches the line input} 790 100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 220 0 0 {name=Mbit_n_high
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 680 220 0 0 {name=l17 sig_type=std_logic lab=bit_low_n}
C {devices/lab_pin.sym} 720 190 0 1 {name=l18 sig_type=std_logic lab=bit_high_n}
C {devices/lab_pin.sym} 720 250 0 1 {name=l19 sig_type=std_logic lab=bit_x}
C {devices/lab_pin.sym} 720 220 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {regenerative pair} 790 210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 330 0 0 {name=Mbit_n_low
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 680 330 0 0 {name=l21 sig_type=std_logic lab=bit_high_n}
C {devices/lab_pin.sym} 720 300 0 1 {name=l22 sig_type=std_logic lab=bit_low_n}
C {devices/lab_pin.sym} 720 360 0 1 {name=l23 sig_type=std_logic lab=bit_ref_x}
C {devices/lab_pin.sym} 720 330 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {regenerative pair} 790 320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 440 0 0 {name=Mbit_p_high
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 680 440 0 0 {name=l25 sig_type=std_logic lab=bit_low_n}
C {devices/lab_pin.sym} 720 410 0 1 {name=l26 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 470 0 1 {name=l27 sig_type=std_logic lab=bit_high_n}
C {devices/lab_pin.sym} 720 440 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {regenerative pair} 790 430 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 550 0 0 {name=Mbit_p_low
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 680 550 0 0 {name=l29 sig_type=std_logic lab=bit_high_n}
C {devices/lab_pin.sym} 720 520 0 1 {name=l30 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 580 0 1 {name=l31 sig_type=std_logic lab=bit_low_n}
C {devices/lab_pin.sym} 720 550 0 1 {name=l32 sig_type=std_logic lab=VDD}
T {regenerative pair} 790 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 660 0 0 {name=Mbit_reset_high
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 680 660 0 0 {name=l33 sig_type=std_logic lab=SAE}
C {devices/lab_pin.sym} 720 630 0 1 {name=l34 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 690 0 1 {name=l35 sig_type=std_logic lab=bit_high_n}
C {devices/lab_pin.sym} 720 660 0 1 {name=l36 sig_type=std_logic lab=VDD}
T {min size, a few fF} 790 650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 770 0 0 {name=Mbit_reset_low
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 680 770 0 0 {name=l37 sig_type=std_logic lab=SAE}
C {devices/lab_pin.sym} 720 740 0 1 {name=l38 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 800 0 1 {name=l39 sig_type=std_logic lab=bit_low_n}
C {devices/lab_pin.sym} 720 770 0 1 {name=l40 sig_type=std_logic lab=VDD}
T {min size, a few fF} 790 760 0 0 0.15 0.15 {}
T {NBIT latch} 1340 -90 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=Mnbit_in
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l41 sig_type=std_logic lab=NBIT}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l42 sig_type=std_logic lab=nbit_x}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l43 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {as the BIT latch} 1490 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 110 0 0 {name=Mnbit_ref
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 110 0 0 {name=l45 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 1420 80 0 1 {name=l46 sig_type=std_logic lab=nbit_ref_x}
C {devices/lab_pin.sym} 1420 140 0 1 {name=l47 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1420 110 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {as the BIT latch} 1490 100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 220 0 0 {name=Mnbit_n_high
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 220 0 0 {name=l49 sig_type=std_logic lab=nbit_low_n}
C {devices/lab_pin.sym} 1420 190 0 1 {name=l50 sig_type=std_logic lab=nbit_high_n}
C {devices/lab_pin.sym} 1420 250 0 1 {name=l51 sig_type=std_logic lab=nbit_x}
C {devices/lab_pin.sym} 1420 220 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {as the BIT latch} 1490 210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 330 0 0 {name=Mnbit_n_low
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 330 0 0 {name=l53 sig_type=std_logic lab=nbit_high_n}
C {devices/lab_pin.sym} 1420 300 0 1 {name=l54 sig_type=std_logic lab=nbit_low_n}
C {devices/lab_pin.sym} 1420 360 0 1 {name=l55 sig_type=std_logic lab=nbit_ref_x}
C {devices/lab_pin.sym} 1420 330 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {as the BIT latch} 1490 320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 440 0 0 {name=Mnbit_p_high
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 440 0 0 {name=l57 sig_type=std_logic lab=nbit_low_n}
C {devices/lab_pin.sym} 1420 410 0 1 {name=l58 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1420 470 0 1 {name=l59 sig_type=std_logic lab=nbit_high_n}
C {devices/lab_pin.sym} 1420 440 0 1 {name=l60 sig_type=std_logic lab=VDD}
T {as the BIT latch} 1490 430 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 550 0 0 {name=Mnbit_p_low
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 550 0 0 {name=l61 sig_type=std_logic lab=nbit_high_n}
C {devices/lab_pin.sym} 1420 520 0 1 {name=l62 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1420 580 0 1 {name=l63 sig_type=std_logic lab=nbit_low_n}
C {devices/lab_pin.sym} 1420 550 0 1 {name=l64 sig_type=std_logic lab=VDD}
T {as the BIT latch} 1490 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 660 0 0 {name=Mnbit_reset_high
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 660 0 0 {name=l65 sig_type=std_logic lab=SAE}
C {devices/lab_pin.sym} 1420 630 0 1 {name=l66 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1420 690 0 1 {name=l67 sig_type=std_logic lab=nbit_high_n}
C {devices/lab_pin.sym} 1420 660 0 1 {name=l68 sig_type=std_logic lab=VDD}
T {as the BIT latch} 1490 650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 770 0 0 {name=Mnbit_reset_low
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 770 0 0 {name=l69 sig_type=std_logic lab=SAE}
C {devices/lab_pin.sym} 1420 740 0 1 {name=l70 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1420 800 0 1 {name=l71 sig_type=std_logic lab=nbit_low_n}
C {devices/lab_pin.sym} 1420 770 0 1 {name=l72 sig_type=std_logic lab=VDD}
T {as the BIT latch} 1490 760 0 0 0.15 0.15 {}
T {Q latch} 2040 -90 0 0 0.3 0.3 {}
T {Q is 1 where BIT was discharged.} 2040 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 60 0 0 {name=Mset_q
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2080 60 0 0 {name=l73 sig_type=std_logic lab=bit_low_n}
C {devices/lab_pin.sym} 2120 30 0 1 {name=l74 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2120 90 0 1 {name=l75 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 2120 60 0 1 {name=l76 sig_type=std_logic lab=VDD}
T {W 2u: overrides the Q driver NMOS at fs_hot} 2190 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 170 0 0 {name=Mclear_q
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2080 170 0 0 {name=l77 sig_type=std_logic lab=bit_high_n}
C {devices/lab_pin.sym} 2120 140 0 1 {name=l78 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2120 200 0 1 {name=l79 sig_type=std_logic lab=q_n}
C {devices/lab_pin.sym} 2120 170 0 1 {name=l80 sig_type=std_logic lab=VDD}
T {W 1u: overrides the weak feedback NMOS} 2190 160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 280 0 0 {name=Mp_q
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2080 280 0 0 {name=l81 sig_type=std_logic lab=q_n}
C {devices/lab_pin.sym} 2120 250 0 1 {name=l82 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2120 310 0 1 {name=l83 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 2120 280 0 1 {name=l84 sig_type=std_logic lab=VDD}
T {drives the 20 fF pin load} 2190 270 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 390 0 0 {name=Mn_q
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2080 390 0 0 {name=l85 sig_type=std_logic lab=q_n}
C {devices/lab_pin.sym} 2120 360 0 1 {name=l86 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 2120 420 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2120 390 0 1 {name=l88 sig_type=std_logic lab=VSS}
T {drives the 20 fF pin load, weaker than the set device} 2190 380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 500 0 0 {name=Mp_q_n
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2080 500 0 0 {name=l89 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 2120 470 0 1 {name=l90 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2120 530 0 1 {name=l91 sig_type=std_logic lab=q_n}
C {devices/lab_pin.sym} 2120 500 0 1 {name=l92 sig_type=std_logic lab=VDD}
T {feedback, min size} 2190 490 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 610 0 0 {name=Mn_q_n
l=0.3u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2080 610 0 0 {name=l93 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 2120 580 0 1 {name=l94 sig_type=std_logic lab=q_n}
C {devices/lab_pin.sym} 2120 640 0 1 {name=l95 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2120 610 0 1 {name=l96 sig_type=std_logic lab=VSS}
T {L 0.3u: weak feedback} 2190 600 0 0 0.15 0.15 {}
T {QM latch} 2740 -90 0 0 0.3 0.3 {}
T {QM is 1 where neither line was discharged.} 2740 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 60 0 0 {name=Mset_qm_bit
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2780 60 0 0 {name=l97 sig_type=std_logic lab=bit_high_n}
C {devices/lab_pin.sym} 2820 30 0 1 {name=l98 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2820 90 0 1 {name=l99 sig_type=std_logic lab=qm_set}
C {devices/lab_pin.sym} 2820 60 0 1 {name=l100 sig_type=std_logic lab=VDD}
T {W 3u: two in series override the QM driver NMOS} 2890 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 170 0 0 {name=Mset_qm_nbit
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2780 170 0 0 {name=l101 sig_type=std_logic lab=nbit_high_n}
C {devices/lab_pin.sym} 2820 140 0 1 {name=l102 sig_type=std_logic lab=qm_set}
C {devices/lab_pin.sym} 2820 200 0 1 {name=l103 sig_type=std_logic lab=QM}
C {devices/lab_pin.sym} 2820 170 0 1 {name=l104 sig_type=std_logic lab=VDD}
T {W 3u: two in series override the QM driver NMOS} 2890 160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 280 0 0 {name=Mclear_qm_bit
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2780 280 0 0 {name=l105 sig_type=std_logic lab=bit_low_n}
C {devices/lab_pin.sym} 2820 250 0 1 {name=l106 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2820 310 0 1 {name=l107 sig_type=std_logic lab=qm_n}
C {devices/lab_pin.sym} 2820 280 0 1 {name=l108 sig_type=std_logic lab=VDD}
T {as the Q clear} 2890 270 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 390 0 0 {name=Mclear_qm_nbit
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2780 390 0 0 {name=l109 sig_type=std_logic lab=nbit_low_n}
C {devices/lab_pin.sym} 2820 360 0 1 {name=l110 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2820 420 0 1 {name=l111 sig_type=std_logic lab=qm_n}
C {devices/lab_pin.sym} 2820 390 0 1 {name=l112 sig_type=std_logic lab=VDD}
T {as the Q clear} 2890 380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 500 0 0 {name=Mp_qm
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2780 500 0 0 {name=l113 sig_type=std_logic lab=qm_n}
C {devices/lab_pin.sym} 2820 470 0 1 {name=l114 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2820 530 0 1 {name=l115 sig_type=std_logic lab=QM}
C {devices/lab_pin.sym} 2820 500 0 1 {name=l116 sig_type=std_logic lab=VDD}
T {as the Q driver} 2890 490 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 610 0 0 {name=Mn_qm
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2780 610 0 0 {name=l117 sig_type=std_logic lab=qm_n}
C {devices/lab_pin.sym} 2820 580 0 1 {name=l118 sig_type=std_logic lab=QM}
C {devices/lab_pin.sym} 2820 640 0 1 {name=l119 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2820 610 0 1 {name=l120 sig_type=std_logic lab=VSS}
T {as the Q driver} 2890 600 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 720 0 0 {name=Mp_qm_n
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2780 720 0 0 {name=l121 sig_type=std_logic lab=QM}
C {devices/lab_pin.sym} 2820 690 0 1 {name=l122 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2820 750 0 1 {name=l123 sig_type=std_logic lab=qm_n}
C {devices/lab_pin.sym} 2820 720 0 1 {name=l124 sig_type=std_logic lab=VDD}
T {feedback, min size} 2890 710 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 830 0 0 {name=Mn_qm_n
l=0.3u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2780 830 0 0 {name=l125 sig_type=std_logic lab=QM}
C {devices/lab_pin.sym} 2820 800 0 1 {name=l126 sig_type=std_logic lab=qm_n}
C {devices/lab_pin.sym} 2820 860 0 1 {name=l127 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2820 830 0 1 {name=l128 sig_type=std_logic lab=VSS}
T {L 0.3u: weak feedback} 2890 820 0 0 0.15 0.15 {}
