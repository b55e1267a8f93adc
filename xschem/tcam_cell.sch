v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=BIT}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=NBIT}
C {ipin.sym} -400 -240 0 0 {name=p3 lab=WL}
C {iopin.sym} -400 -210 0 0 {name=p4 lab=ML}
C {iopin.sym} -400 -180 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 0 0 0 {name=MW1
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -220 0 0 0 {name=p6 sig_type=std_logic lab=WL}
C {lab_pin.sym} -180 -30 0 1 {name=p7 sig_type=std_logic lab=BIT}
C {lab_pin.sym} -180 30 0 1 {name=p8 sig_type=std_logic lab=Sb1}
C {lab_pin.sym} -180 0 0 1 {name=p9 sig_type=std_logic lab=VSS}
T {W 0.3u L 0.45u: minimum, least kick when WL falls} -140 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 0 0 0 {name=MW0
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 280 0 0 0 {name=p10 sig_type=std_logic lab=WL}
C {lab_pin.sym} 320 -30 0 1 {name=p11 sig_type=std_logic lab=NBIT}
C {lab_pin.sym} 320 30 0 1 {name=p12 sig_type=std_logic lab=Sb0}
C {lab_pin.sym} 320 0 0 1 {name=p13 sig_type=std_logic lab=VSS}
T {W 0.3u L 0.45u: minimum, least kick when WL falls} 360 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 200 0 0 {name=MC1
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -220 200 0 0 {name=p14 sig_type=std_logic lab=Sb1}
C {lab_pin.sym} -180 170 0 1 {name=p15 sig_type=std_logic lab=ML}
C {lab_pin.sym} -180 230 0 1 {name=p16 sig_type=std_logic lab=BIT}
C {lab_pin.sym} -180 200 0 1 {name=p17 sig_type=std_logic lab=VSS}
T {W 0.4u: mismatching ML at 0.75 VDD 0.2 ns after the key at tt, modest gate coupling} -140 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=MC0
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 280 200 0 0 {name=p18 sig_type=std_logic lab=Sb0}
C {lab_pin.sym} 320 170 0 1 {name=p19 sig_type=std_logic lab=ML}
C {lab_pin.sym} 320 230 0 1 {name=p20 sig_type=std_logic lab=NBIT}
C {lab_pin.sym} 320 200 0 1 {name=p21 sig_type=std_logic lab=VSS}
T {W 0.4u: mismatching ML at 0.75 VDD 0.2 ns after the key at tt, modest gate coupling} 360 180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -200 400 0 0 {name=C1
model=cap_cmim
w=1.29u
l=1.29u
m=1
spiceprefix=X}
C {lab_pin.sym} -200 370 0 1 {name=p22 sig_type=std_logic lab=Sb1}
C {lab_pin.sym} -200 430 0 1 {name=p23 sig_type=std_logic lab=VSS}
T {2.5 fF MIM above the cell: wordline kick about 0.1 V} -140 390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 400 0 0 {name=C0
model=cap_cmim
w=1.29u
l=1.29u
m=1
spiceprefix=X}
C {lab_pin.sym} 300 370 0 1 {name=p24 sig_type=std_logic lab=Sb0}
C {lab_pin.sym} 300 430 0 1 {name=p25 sig_type=std_logic lab=VSS}
T {2.5 fF MIM above the cell: wordline kick about 0.1 V} 360 390 0 0 0.2 0.2 {}
