v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -200 0 0 {name=p1 lab=MISS}
C {devices/ipin.sym} -400 -170 0 0 {name=p2 lab=CUT}
C {devices/ipin.sym} -400 -140 0 0 {name=p3 lab=PRE_N}
C {devices/opin.sym} -400 -110 0 0 {name=p4 lab=MATCH}
C {devices/iopin.sym} -400 -80 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -400 -50 0 0 {name=p6 lab=VSS}
T {capture window} -60 -90 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP_WINDOW
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 0 0 0 {name=l1 sig_type=std_logic lab=CUT}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l2 sig_type=std_logic lab=PRE_N}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=WINDOW}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {fed from PRE_N, so the window closes when the precharge starts even with CUT still low} 90 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 110 0 0 {name=MN_WINDOW
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 110 0 0 {name=l5 sig_type=std_logic lab=CUT}
C {devices/lab_pin.sym} 20 80 0 1 {name=l6 sig_type=std_logic lab=WINDOW}
C {devices/lab_pin.sym} 20 140 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 110 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 220 0 0 {name=MP_WINDOW_N
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 220 0 0 {name=l9 sig_type=std_logic lab=WINDOW}
C {devices/lab_pin.sym} 20 190 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 250 0 1 {name=l11 sig_type=std_logic lab=WINDOW_N}
C {devices/lab_pin.sym} 20 220 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 330 0 0 {name=MN_WINDOW_N
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 330 0 0 {name=l13 sig_type=std_logic lab=WINDOW}
C {devices/lab_pin.sym} 20 300 0 1 {name=l14 sig_type=std_logic lab=WINDOW_N}
C {devices/lab_pin.sym} 20 360 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 330 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {W 0.3u: its input sits near 0.4 V while PRE_N is low and CUT still low} 90 320 0 0 0.15 0.15 {}
T {capture switch} 640 -90 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 0 0 0 {name=MN_CAPTURE
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 680 0 0 0 {name=l17 sig_type=std_logic lab=WINDOW}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l18 sig_type=std_logic lab=HELD_N}
C {devices/lab_pin.sym} 720 30 0 1 {name=l19 sig_type=std_logic lab=MISS}
C {devices/lab_pin.sym} 720 0 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {W 0.6u: overrides the weak feedback within about 50 ps} 790 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 110 0 0 {name=MP_CAPTURE
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 680 110 0 0 {name=l21 sig_type=std_logic lab=WINDOW_N}
C {devices/lab_pin.sym} 720 80 0 1 {name=l22 sig_type=std_logic lab=MISS}
C {devices/lab_pin.sym} 720 140 0 1 {name=l23 sig_type=std_logic lab=HELD_N}
C {devices/lab_pin.sym} 720 110 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {full-swing switch, a single NMOS passes too low a high at ss_cold} 790 100 0 0 0.15 0.15 {}
T {output and hold} 1340 -90 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=MP_OUT
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l25 sig_type=std_logic lab=HELD_N}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l26 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l27 sig_type=std_logic lab=MATCH}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {W 1.5u: 20 fF pin high in about 60 ps} 1490 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 110 0 0 {name=MN_OUT
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 110 0 0 {name=l29 sig_type=std_logic lab=HELD_N}
C {devices/lab_pin.sym} 1420 80 0 1 {name=l30 sig_type=std_logic lab=MATCH}
C {devices/lab_pin.sym} 1420 140 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 110 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {W 1u: 20 fF pin low in about 50 ps} 1490 100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 220 0 0 {name=MP_HOLD
l=0.5u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 220 0 0 {name=l33 sig_type=std_logic lab=MATCH}
C {devices/lab_pin.sym} 1420 190 0 1 {name=l34 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1420 250 0 1 {name=l35 sig_type=std_logic lab=HELD_N}
C {devices/lab_pin.sym} 1420 220 0 1 {name=l36 sig_type=std_logic lab=VDD}
T {L 0.5u: weak, loses to the capture switch} 1490 210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 330 0 0 {name=MN_HOLD
l=1u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 330 0 0 {name=l37 sig_type=std_logic lab=MATCH}
C {devices/lab_pin.sym} 1420 300 0 1 {name=l38 sig_type=std_logic lab=HELD_N}
C {devices/lab_pin.sym} 1420 360 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 330 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {L 1u: weak, loses to the capture switch} 1490 320 0 0 0.15 0.15 {}
