v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=ML}
C {ipin.sym} -600 -370 0 0 {name=p2 lab=MLPRE_N}
C {ipin.sym} -600 -340 0 0 {name=p3 lab=RSEL}
C {ipin.sym} -600 -310 0 0 {name=p4 lab=CUT}
C {ipin.sym} -600 -280 0 0 {name=p5 lab=CUT_N}
C {opin.sym} -600 -250 0 0 {name=p6 lab=MISS}
C {iopin.sym} -600 -220 0 0 {name=p7 lab=VDD}
C {iopin.sym} -600 -190 0 0 {name=p8 lab=VSS}
T {match line precharge and read pull-down} -400 -160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 0 0 0 {name=MPML
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -420 0 0 0 {name=p9 sig_type=std_logic lab=MLPRE_N}
C {lab_pin.sym} -380 -30 0 1 {name=p10 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -380 30 0 1 {name=p11 sig_type=std_logic lab=ML}
C {lab_pin.sym} -380 0 0 1 {name=p12 sig_type=std_logic lab=VDD}
T {W 0.6u: recharges 35 fF of ML well inside 1 ns} -340 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 200 0 0 {name=MRD
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -420 200 0 0 {name=p13 sig_type=std_logic lab=RSEL}
C {lab_pin.sym} -380 170 0 1 {name=p14 sig_type=std_logic lab=ML}
C {lab_pin.sym} -380 230 0 1 {name=p15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -380 200 0 1 {name=p16 sig_type=std_logic lab=VSS}
T {W 2u: sinks 16 discharging bit lines and keeps ML near 0 V} -340 180 0 0 0.2 0.2 {}
T {cut-off} 100 -160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 0 0 0 {name=MCN
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 80 0 0 0 {name=p17 sig_type=std_logic lab=CUT}
C {lab_pin.sym} 120 -30 0 1 {name=p18 sig_type=std_logic lab=ML}
C {lab_pin.sym} 120 30 0 1 {name=p19 sig_type=std_logic lab=SN}
C {lab_pin.sym} 120 0 0 1 {name=p20 sig_type=std_logic lab=VSS}
T {W 0.5u: carries the lower swing} 160 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 200 0 0 {name=MCP
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 80 200 0 0 {name=p21 sig_type=std_logic lab=CUT_N}
C {lab_pin.sym} 120 170 0 1 {name=p22 sig_type=std_logic lab=ML}
C {lab_pin.sym} 120 230 0 1 {name=p23 sig_type=std_logic lab=SN}
C {lab_pin.sym} 120 200 0 1 {name=p24 sig_type=std_logic lab=VDD}
T {W 1u: carries the upper swing, where the NMOS is nearly off} 160 180 0 0 0.2 0.2 {}
T {sense node precharge and sense inverter} 600 -160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MPSN
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 580 0 0 0 {name=p25 sig_type=std_logic lab=MLPRE_N}
C {lab_pin.sym} 620 -30 0 1 {name=p26 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 30 0 1 {name=p27 sig_type=std_logic lab=SN}
C {lab_pin.sym} 620 0 0 1 {name=p28 sig_type=std_logic lab=VDD}
T {W 0.3u: SN is a few fF} 660 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 0 0 0 {name=MPI
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1080 0 0 0 {name=p29 sig_type=std_logic lab=SN}
C {lab_pin.sym} 1120 -30 0 1 {name=p30 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1120 30 0 1 {name=p31 sig_type=std_logic lab=MISS}
C {lab_pin.sym} 1120 0 0 1 {name=p32 sig_type=std_logic lab=VDD}
T {W 2u: strong pull-up puts the trip near 0.68 VDD, drives 5 fF} 1160 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 200 0 0 {name=MNI
l=1u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1080 200 0 0 {name=p33 sig_type=std_logic lab=SN}
C {lab_pin.sym} 1120 170 0 1 {name=p34 sig_type=std_logic lab=MISS}
C {lab_pin.sym} 1120 230 0 1 {name=p35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 200 0 1 {name=p36 sig_type=std_logic lab=VSS}
T {hv W 0.3u L 1u: high Vth and weak, lifts the trip above the knee} 1160 180 0 0 0.2 0.2 {}
