v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=IN}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=T2}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=T1}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=T0}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=EARLY}
C {devices/opin.sym} -400 200 0 0 {name=p6 lab=OUT}
C {devices/iopin.sym} -400 240 0 0 {name=p7 lab=VDD}
C {devices/iopin.sym} -400 280 0 0 {name=p8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPRE
l=0.13u
w=2.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N -20 0 -60 0 {lab=IN}
C {devices/lab_pin.sym} -60 0 0 0 {name=l_MPRE_-60_0 lab=IN}
N 20 -30 60 -30 {lab=VDD}
C {devices/lab_pin.sym} 60 -30 2 0 {name=l_MPRE_60_-30 lab=VDD}
N 20 0 60 0 {lab=VDD}
C {devices/lab_pin.sym} 60 0 2 0 {name=l_MPRE_60_0 lab=VDD}
N 20 30 60 30 {lab=ramp}
C {devices/lab_pin.sym} 60 30 2 0 {name=l_MPRE_60_30 lab=ramp}
T {W 2u: recharges 60 fF of trim load in 100 ps, small kick from IN} 150 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 140 0 0 {name=MIN
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N -20 140 -60 140 {lab=IN}
C {devices/lab_pin.sym} -60 140 0 0 {name=l_MIN_-60_140 lab=IN}
N 20 110 60 110 {lab=ramp}
C {devices/lab_pin.sym} 60 110 2 0 {name=l_MIN_60_110 lab=ramp}
N 20 140 60 140 {lab=VSS}
C {devices/lab_pin.sym} 60 140 2 0 {name=l_MIN_60_140 lab=VSS}
N 20 170 60 170 {lab=starve}
C {devices/lab_pin.sym} 60 170 2 0 {name=l_MIN_60_170 lab=starve}
T {W 0.5u: switch only, the starve device sets the current} 150 95 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 280 0 0 {name=MSTV
l=0.5u
w=0.9u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N -20 280 -60 280 {lab=VDD}
C {devices/lab_pin.sym} -60 280 0 0 {name=l_MSTV_-60_280 lab=VDD}
N 20 250 60 250 {lab=starve}
C {devices/lab_pin.sym} 60 250 2 0 {name=l_MSTV_60_250 lab=starve}
N 20 280 60 280 {lab=VSS}
C {devices/lab_pin.sym} 60 280 2 0 {name=l_MSTV_60_280 lab=VSS}
N 20 310 60 310 {lab=VSS}
C {devices/lab_pin.sym} 60 310 2 0 {name=l_MSTV_60_310 lab=VSS}
T {W 0.9u L 0.5u, gate at VDD: ramp current for a 50 ps step at tt} 150 235 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 420 0 0 {name=MPT0
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N -20 420 -60 420 {lab=T0}
C {devices/lab_pin.sym} -60 420 0 0 {name=l_MPT0_-60_420 lab=T0}
N 20 390 60 390 {lab=VDD}
C {devices/lab_pin.sym} 60 390 2 0 {name=l_MPT0_60_390 lab=VDD}
N 20 420 60 420 {lab=VDD}
C {devices/lab_pin.sym} 60 420 2 0 {name=l_MPT0_60_420 lab=VDD}
N 20 450 60 450 {lab=t0_b}
C {devices/lab_pin.sym} 60 450 2 0 {name=l_MPT0_60_450 lab=t0_b}
T {min size, static code} 150 375 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 560 0 0 {name=MNT0
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N -20 560 -60 560 {lab=T0}
C {devices/lab_pin.sym} -60 560 0 0 {name=l_MNT0_-60_560 lab=T0}
N 20 530 60 530 {lab=t0_b}
C {devices/lab_pin.sym} 60 530 2 0 {name=l_MNT0_60_530 lab=t0_b}
N 20 560 60 560 {lab=VSS}
C {devices/lab_pin.sym} 60 560 2 0 {name=l_MNT0_60_560 lab=VSS}
N 20 590 60 590 {lab=VSS}
C {devices/lab_pin.sym} 60 590 2 0 {name=l_MNT0_60_590 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 700 0 0 {name=MNSW0
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N -20 700 -60 700 {lab=T0}
C {devices/lab_pin.sym} -60 700 0 0 {name=l_MNSW0_-60_700 lab=T0}
N 20 670 60 670 {lab=load0}
C {devices/lab_pin.sym} 60 670 2 0 {name=l_MNSW0_60_670 lab=load0}
N 20 700 60 700 {lab=VSS}
C {devices/lab_pin.sym} 60 700 2 0 {name=l_MNSW0_60_700 lab=VSS}
N 20 730 60 730 {lab=ramp}
C {devices/lab_pin.sym} 60 730 2 0 {name=l_MNSW0_60_730 lab=ramp}
T {W 0.3u: scaled with the load so every unit sees the same switch} 150 655 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 840 0 0 {name=MPSW0
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N -20 840 -60 840 {lab=t0_b}
C {devices/lab_pin.sym} -60 840 0 0 {name=l_MPSW0_-60_840 lab=t0_b}
N 20 810 60 810 {lab=ramp}
C {devices/lab_pin.sym} 60 810 2 0 {name=l_MPSW0_60_810 lab=ramp}
N 20 840 60 840 {lab=VDD}
C {devices/lab_pin.sym} 60 840 2 0 {name=l_MPSW0_60_840 lab=VDD}
N 20 870 60 870 {lab=load0}
C {devices/lab_pin.sym} 60 870 2 0 {name=l_MPSW0_60_870 lab=load0}
C {sg13g2_pr/cap_cmim.sym} 0 980 0 0 {name=CL0_0
model=cap_cmim
w=2.3e-6
l=2.3e-6
m=1
spiceprefix=X
}
N 0 950 60 950 {lab=load0}
C {devices/lab_pin.sym} 60 950 2 0 {name=l_CL0_0_60_950 lab=load0}
N 0 1010 60 1010 {lab=VSS}
C {devices/lab_pin.sym} 60 1010 2 0 {name=l_CL0_0_60_1010 lab=VSS}
T {2.3u square, about 8 fF: one code step, large against the fixed node load} 150 935 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1120 0 0 {name=MPT1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N -20 1120 -60 1120 {lab=T1}
C {devices/lab_pin.sym} -60 1120 0 0 {name=l_MPT1_-60_1120 lab=T1}
N 20 1090 60 1090 {lab=VDD}
C {devices/lab_pin.sym} 60 1090 2 0 {name=l_MPT1_60_1090 lab=VDD}
N 20 1120 60 1120 {lab=VDD}
C {devices/lab_pin.sym} 60 1120 2 0 {name=l_MPT1_60_1120 lab=VDD}
N 20 1150 60 1150 {lab=t1_b}
C {devices/lab_pin.sym} 60 1150 2 0 {name=l_MPT1_60_1150 lab=t1_b}
T {min size, static code} 150 1075 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1260 0 0 {name=MNT1
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N -20 1260 -60 1260 {lab=T1}
C {devices/lab_pin.sym} -60 1260 0 0 {name=l_MNT1_-60_1260 lab=T1}
N 20 1230 60 1230 {lab=t1_b}
C {devices/lab_pin.sym} 60 1230 2 0 {name=l_MNT1_60_1230 lab=t1_b}
N 20 1260 60 1260 {lab=VSS}
C {devices/lab_pin.sym} 60 1260 2 0 {name=l_MNT1_60_1260 lab=VSS}
N 20 1290 60 1290 {lab=VSS}
C {devices/lab_pin.sym} 60 1290 2 0 {name=l_MNT1_60_1290 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 0 0 0 {name=MNSW1
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 400 0 360 0 {lab=T1}
C {devices/lab_pin.sym} 360 0 0 0 {name=l_MNSW1_360_0 lab=T1}
N 440 -30 480 -30 {lab=load1}
C {devices/lab_pin.sym} 480 -30 2 0 {name=l_MNSW1_480_-30 lab=load1}
N 440 0 480 0 {lab=VSS}
C {devices/lab_pin.sym} 480 0 2 0 {name=l_MNSW1_480_0 lab=VSS}
N 440 30 480 30 {lab=ramp}
C {devices/lab_pin.sym} 480 30 2 0 {name=l_MNSW1_480_30 lab=ramp}
T {W 0.6u: scaled with the load so every unit sees the same switch} 570 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 140 0 0 {name=MPSW1
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 400 140 360 140 {lab=t1_b}
C {devices/lab_pin.sym} 360 140 0 0 {name=l_MPSW1_360_140 lab=t1_b}
N 440 110 480 110 {lab=ramp}
C {devices/lab_pin.sym} 480 110 2 0 {name=l_MPSW1_480_110 lab=ramp}
N 440 140 480 140 {lab=VDD}
C {devices/lab_pin.sym} 480 140 2 0 {name=l_MPSW1_480_140 lab=VDD}
N 440 170 480 170 {lab=load1}
C {devices/lab_pin.sym} 480 170 2 0 {name=l_MPSW1_480_170 lab=load1}
C {sg13g2_pr/cap_cmim.sym} 420 280 0 0 {name=CL1_0
model=cap_cmim
w=2.3e-6
l=2.3e-6
m=1
spiceprefix=X
}
N 420 250 480 250 {lab=load1}
C {devices/lab_pin.sym} 480 250 2 0 {name=l_CL1_0_480_250 lab=load1}
N 420 310 480 310 {lab=VSS}
C {devices/lab_pin.sym} 480 310 2 0 {name=l_CL1_0_480_310 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 420 420 0 0 {name=CL1_1
model=cap_cmim
w=2.3e-6
l=2.3e-6
m=1
spiceprefix=X
}
N 420 390 480 390 {lab=load1}
C {devices/lab_pin.sym} 480 390 2 0 {name=l_CL1_1_480_390 lab=load1}
N 420 450 480 450 {lab=VSS}
C {devices/lab_pin.sym} 480 450 2 0 {name=l_CL1_1_480_450 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 560 0 0 {name=MPT2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 400 560 360 560 {lab=T2}
C {devices/lab_pin.sym} 360 560 0 0 {name=l_MPT2_360_560 lab=T2}
N 440 530 480 530 {lab=VDD}
C {devices/lab_pin.sym} 480 530 2 0 {name=l_MPT2_480_530 lab=VDD}
N 440 560 480 560 {lab=VDD}
C {devices/lab_pin.sym} 480 560 2 0 {name=l_MPT2_480_560 lab=VDD}
N 440 590 480 590 {lab=t2_b}
C {devices/lab_pin.sym} 480 590 2 0 {name=l_MPT2_480_590 lab=t2_b}
T {min size, static code} 570 515 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 700 0 0 {name=MNT2
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 400 700 360 700 {lab=T2}
C {devices/lab_pin.sym} 360 700 0 0 {name=l_MNT2_360_700 lab=T2}
N 440 670 480 670 {lab=t2_b}
C {devices/lab_pin.sym} 480 670 2 0 {name=l_MNT2_480_670 lab=t2_b}
N 440 700 480 700 {lab=VSS}
C {devices/lab_pin.sym} 480 700 2 0 {name=l_MNT2_480_700 lab=VSS}
N 440 730 480 730 {lab=VSS}
C {devices/lab_pin.sym} 480 730 2 0 {name=l_MNT2_480_730 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 840 0 0 {name=MNSW2
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 400 840 360 840 {lab=T2}
C {devices/lab_pin.sym} 360 840 0 0 {name=l_MNSW2_360_840 lab=T2}
N 440 810 480 810 {lab=load2}
C {devices/lab_pin.sym} 480 810 2 0 {name=l_MNSW2_480_810 lab=load2}
N 440 840 480 840 {lab=VSS}
C {devices/lab_pin.sym} 480 840 2 0 {name=l_MNSW2_480_840 lab=VSS}
N 440 870 480 870 {lab=ramp}
C {devices/lab_pin.sym} 480 870 2 0 {name=l_MNSW2_480_870 lab=ramp}
T {W 1.2u: scaled with the load so every unit sees the same switch} 570 795 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 980 0 0 {name=MPSW2
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 400 980 360 980 {lab=t2_b}
C {devices/lab_pin.sym} 360 980 0 0 {name=l_MPSW2_360_980 lab=t2_b}
N 440 950 480 950 {lab=ramp}
C {devices/lab_pin.sym} 480 950 2 0 {name=l_MPSW2_480_950 lab=ramp}
N 440 980 480 980 {lab=VDD}
C {devices/lab_pin.sym} 480 980 2 0 {name=l_MPSW2_480_980 lab=VDD}
N 440 1010 480 1010 {lab=load2}
C {devices/lab_pin.sym} 480 1010 2 0 {name=l_MPSW2_480_1010 lab=load2}
C {sg13g2_pr/cap_cmim.sym} 420 1120 0 0 {name=CL2_0
model=cap_cmim
w=2.3e-6
l=2.3e-6
m=1
spiceprefix=X
}
N 420 1090 480 1090 {lab=load2}
C {devices/lab_pin.sym} 480 1090 2 0 {name=l_CL2_0_480_1090 lab=load2}
N 420 1150 480 1150 {lab=VSS}
C {devices/lab_pin.sym} 480 1150 2 0 {name=l_CL2_0_480_1150 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 420 1260 0 0 {name=CL2_1
model=cap_cmim
w=2.3e-6
l=2.3e-6
m=1
spiceprefix=X
}
N 420 1230 480 1230 {lab=load2}
C {devices/lab_pin.sym} 480 1230 2 0 {name=l_CL2_1_480_1230 lab=load2}
N 420 1290 480 1290 {lab=VSS}
C {devices/lab_pin.sym} 480 1290 2 0 {name=l_CL2_1_480_1290 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 840 0 0 0 {name=CL2_2
model=cap_cmim
w=2.3e-6
l=2.3e-6
m=1
spiceprefix=X
}
N 840 -30 900 -30 {lab=load2}
C {devices/lab_pin.sym} 900 -30 2 0 {name=l_CL2_2_900_-30 lab=load2}
N 840 30 900 30 {lab=VSS}
C {devices/lab_pin.sym} 900 30 2 0 {name=l_CL2_2_900_30 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 840 140 0 0 {name=CL2_3
model=cap_cmim
w=2.3e-6
l=2.3e-6
m=1
spiceprefix=X
}
N 840 110 900 110 {lab=load2}
C {devices/lab_pin.sym} 900 110 2 0 {name=l_CL2_3_900_110 lab=load2}
N 840 170 900 170 {lab=VSS}
C {devices/lab_pin.sym} 900 170 2 0 {name=l_CL2_3_900_170 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 280 0 0 {name=MPDET
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 820 280 780 280 {lab=ramp}
C {devices/lab_pin.sym} 780 280 0 0 {name=l_MPDET_780_280 lab=ramp}
N 860 250 900 250 {lab=VDD}
C {devices/lab_pin.sym} 900 250 2 0 {name=l_MPDET_900_250 lab=VDD}
N 860 280 900 280 {lab=VDD}
C {devices/lab_pin.sym} 900 280 2 0 {name=l_MPDET_900_280 lab=VDD}
N 860 310 900 310 {lab=fired}
C {devices/lab_pin.sym} 900 310 2 0 {name=l_MPDET_900_310 lab=fired}
T {W 0.3/0.8u: trips high, starts the guard early} 990 235 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 420 0 0 {name=MNDET
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 820 420 780 420 {lab=ramp}
C {devices/lab_pin.sym} 780 420 0 0 {name=l_MNDET_780_420 lab=ramp}
N 860 390 900 390 {lab=fired}
C {devices/lab_pin.sym} 900 390 2 0 {name=l_MNDET_900_390 lab=fired}
N 860 420 900 420 {lab=VSS}
C {devices/lab_pin.sym} 900 420 2 0 {name=l_MNDET_900_420 lab=VSS}
N 860 450 900 450 {lab=VSS}
C {devices/lab_pin.sym} 900 450 2 0 {name=l_MNDET_900_450 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 560 0 0 {name=MGPRE
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 820 560 780 560 {lab=fired}
C {devices/lab_pin.sym} 780 560 0 0 {name=l_MGPRE_780_560 lab=fired}
N 860 530 900 530 {lab=VDD}
C {devices/lab_pin.sym} 900 530 2 0 {name=l_MGPRE_900_530 lab=VDD}
N 860 560 900 560 {lab=VDD}
C {devices/lab_pin.sym} 900 560 2 0 {name=l_MGPRE_900_560 lab=VDD}
N 860 590 900 590 {lab=guard}
C {devices/lab_pin.sym} 900 590 2 0 {name=l_MGPRE_900_590 lab=guard}
T {W 0.6u: resets the guard node in precharge} 990 515 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 700 0 0 {name=MGIN
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 820 700 780 700 {lab=fired}
C {devices/lab_pin.sym} 780 700 0 0 {name=l_MGIN_780_700 lab=fired}
N 860 670 900 670 {lab=guard}
C {devices/lab_pin.sym} 900 670 2 0 {name=l_MGIN_900_670 lab=guard}
N 860 700 900 700 {lab=VSS}
C {devices/lab_pin.sym} 900 700 2 0 {name=l_MGIN_900_700 lab=VSS}
N 860 730 900 730 {lab=guard_s}
C {devices/lab_pin.sym} 900 730 2 0 {name=l_MGIN_900_730 lab=guard_s}
T {switch only} 990 655 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 840 0 0 {name=MGSTV
l=0.5u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 820 840 780 840 {lab=VDD}
C {devices/lab_pin.sym} 780 840 0 0 {name=l_MGSTV_780_840 lab=VDD}
N 860 810 900 810 {lab=guard_s}
C {devices/lab_pin.sym} 900 810 2 0 {name=l_MGSTV_900_810 lab=guard_s}
N 860 840 900 840 {lab=VSS}
C {devices/lab_pin.sym} 900 840 2 0 {name=l_MGSTV_900_840 lab=VSS}
N 860 870 900 870 {lab=VSS}
C {devices/lab_pin.sym} 900 870 2 0 {name=l_MGSTV_900_870 lab=VSS}
T {W 0.3u L 0.5u, gate at VDD: guard current} 990 795 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 840 980 0 0 {name=CG
model=cap_cmim
w=1.5e-6
l=1.5e-6
m=1
spiceprefix=X
}
N 840 950 900 950 {lab=guard}
C {devices/lab_pin.sym} 900 950 2 0 {name=l_CG_900_950 lab=guard}
N 840 1010 900 1010 {lab=VSS}
C {devices/lab_pin.sym} 900 1010 2 0 {name=l_CG_900_1010 lab=VSS}
T {1.5u square, about 3.6 fF: guard of 180 ps at ff_hot} 990 935 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1120 0 0 {name=MPGDET
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 820 1120 780 1120 {lab=guard}
C {devices/lab_pin.sym} 780 1120 0 0 {name=l_MPGDET_780_1120 lab=guard}
N 860 1090 900 1090 {lab=VDD}
C {devices/lab_pin.sym} 900 1090 2 0 {name=l_MPGDET_900_1090 lab=VDD}
N 860 1120 900 1120 {lab=VDD}
C {devices/lab_pin.sym} 900 1120 2 0 {name=l_MPGDET_900_1120 lab=VDD}
N 860 1150 900 1150 {lab=guard_done}
C {devices/lab_pin.sym} 900 1150 2 0 {name=l_MPGDET_900_1150 lab=guard_done}
T {trips near VDD/2} 990 1075 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1260 0 0 {name=MNGDET
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 820 1260 780 1260 {lab=guard}
C {devices/lab_pin.sym} 780 1260 0 0 {name=l_MNGDET_780_1260 lab=guard}
N 860 1230 900 1230 {lab=guard_done}
C {devices/lab_pin.sym} 900 1230 2 0 {name=l_MNGDET_900_1230 lab=guard_done}
N 860 1260 900 1260 {lab=VSS}
C {devices/lab_pin.sym} 900 1260 2 0 {name=l_MNGDET_900_1260 lab=VSS}
N 860 1290 900 1290 {lab=VSS}
C {devices/lab_pin.sym} 900 1290 2 0 {name=l_MNGDET_900_1290 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 0 0 0 {name=MNGSEL_0
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1240 0 1200 0 {lab=EARLY}
C {devices/lab_pin.sym} 1200 0 0 0 {name=l_MNGSEL_0_1200_0 lab=EARLY}
N 1280 -30 1320 -30 {lab=guard_hold}
C {devices/lab_pin.sym} 1320 -30 2 0 {name=l_MNGSEL_0_1320_-30 lab=guard_hold}
N 1280 0 1320 0 {lab=VSS}
C {devices/lab_pin.sym} 1320 0 2 0 {name=l_MNGSEL_0_1320_0 lab=VSS}
N 1280 30 1320 30 {lab=VSS}
C {devices/lab_pin.sym} 1320 30 2 0 {name=l_MNGSEL_0_1320_30 lab=VSS}
T {min-ish, off the EARLY path} 1410 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 140 0 0 {name=MNGSEL_1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1240 140 1200 140 {lab=guard_done}
C {devices/lab_pin.sym} 1200 140 0 0 {name=l_MNGSEL_1_1200_140 lab=guard_done}
N 1280 110 1320 110 {lab=guard_hold}
C {devices/lab_pin.sym} 1320 110 2 0 {name=l_MNGSEL_1_1320_110 lab=guard_hold}
N 1280 140 1320 140 {lab=VSS}
C {devices/lab_pin.sym} 1320 140 2 0 {name=l_MNGSEL_1_1320_140 lab=VSS}
N 1280 170 1320 170 {lab=VSS}
C {devices/lab_pin.sym} 1320 170 2 0 {name=l_MNGSEL_1_1320_170 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 280 0 0 {name=MPGSEL_0
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1240 280 1200 280 {lab=EARLY}
C {devices/lab_pin.sym} 1200 280 0 0 {name=l_MPGSEL_0_1200_280 lab=EARLY}
N 1280 250 1320 250 {lab=VDD}
C {devices/lab_pin.sym} 1320 250 2 0 {name=l_MPGSEL_0_1320_250 lab=VDD}
N 1280 280 1320 280 {lab=VDD}
C {devices/lab_pin.sym} 1320 280 2 0 {name=l_MPGSEL_0_1320_280 lab=VDD}
N 1280 310 1320 310 {lab=gsel_p0}
C {devices/lab_pin.sym} 1320 310 2 0 {name=l_MPGSEL_0_1320_310 lab=gsel_p0}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 420 0 0 {name=MPGSEL_1
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1240 420 1200 420 {lab=guard_done}
C {devices/lab_pin.sym} 1200 420 0 0 {name=l_MPGSEL_1_1200_420 lab=guard_done}
N 1280 390 1320 390 {lab=gsel_p0}
C {devices/lab_pin.sym} 1320 390 2 0 {name=l_MPGSEL_1_1320_390 lab=gsel_p0}
N 1280 420 1320 420 {lab=VDD}
C {devices/lab_pin.sym} 1320 420 2 0 {name=l_MPGSEL_1_1320_420 lab=VDD}
N 1280 450 1320 450 {lab=guard_hold}
C {devices/lab_pin.sym} 1320 450 2 0 {name=l_MPGSEL_1_1320_450 lab=guard_hold}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 560 0 0 {name=MPO0
l=0.13u
w=2.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1240 560 1200 560 {lab=guard_hold}
C {devices/lab_pin.sym} 1200 560 0 0 {name=l_MPO0_1200_560 lab=guard_hold}
N 1280 530 1320 530 {lab=VDD}
C {devices/lab_pin.sym} 1320 530 2 0 {name=l_MPO0_1320_530 lab=VDD}
N 1280 560 1320 560 {lab=VDD}
C {devices/lab_pin.sym} 1320 560 2 0 {name=l_MPO0_1320_560 lab=VDD}
N 1280 590 1320 590 {lab=out_p}
C {devices/lab_pin.sym} 1320 590 2 0 {name=l_MPO0_1320_590 lab=out_p}
T {W 2u: two-high stack, DONE rises 40 ps after the ramp trips} 1410 515 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 700 0 0 {name=MPO1
l=0.13u
w=2.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1240 700 1200 700 {lab=ramp}
C {devices/lab_pin.sym} 1200 700 0 0 {name=l_MPO1_1200_700 lab=ramp}
N 1280 670 1320 670 {lab=out_p}
C {devices/lab_pin.sym} 1320 670 2 0 {name=l_MPO1_1320_670 lab=out_p}
N 1280 700 1320 700 {lab=VDD}
C {devices/lab_pin.sym} 1320 700 2 0 {name=l_MPO1_1320_700 lab=VDD}
N 1280 730 1320 730 {lab=OUT}
C {devices/lab_pin.sym} 1320 730 2 0 {name=l_MPO1_1320_730 lab=OUT}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 840 0 0 {name=MNO0
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1240 840 1200 840 {lab=ramp}
C {devices/lab_pin.sym} 1200 840 0 0 {name=l_MNO0_1200_840 lab=ramp}
N 1280 810 1320 810 {lab=OUT}
C {devices/lab_pin.sym} 1320 810 2 0 {name=l_MNO0_1320_810 lab=OUT}
N 1280 840 1320 840 {lab=VSS}
C {devices/lab_pin.sym} 1320 840 2 0 {name=l_MNO0_1320_840 lab=VSS}
N 1280 870 1320 870 {lab=VSS}
C {devices/lab_pin.sym} 1320 870 2 0 {name=l_MNO0_1320_870 lab=VSS}
T {W 0.6u: OUT falls in one stage when IN falls} 1410 795 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 980 0 0 {name=MNO1
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1240 980 1200 980 {lab=guard_hold}
C {devices/lab_pin.sym} 1200 980 0 0 {name=l_MNO1_1200_980 lab=guard_hold}
N 1280 950 1320 950 {lab=OUT}
C {devices/lab_pin.sym} 1320 950 2 0 {name=l_MNO1_1320_950 lab=OUT}
N 1280 980 1320 980 {lab=VSS}
C {devices/lab_pin.sym} 1320 980 2 0 {name=l_MNO1_1320_980 lab=VSS}
N 1280 1010 1320 1010 {lab=VSS}
C {devices/lab_pin.sym} 1320 1010 2 0 {name=l_MNO1_1320_1010 lab=VSS}
