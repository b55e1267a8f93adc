v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=MISS}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=CUT}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=PRE_N}
C {devices/opin.sym} -400 120 0 0 {name=p4 lab=MATCH}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPCUT
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N -20 0 -60 0 {lab=CUT}
C {devices/lab_pin.sym} -60 0 0 0 {name=l_MPCUT_-60_0 lab=CUT}
N 20 -30 60 -30 {lab=VDD}
C {devices/lab_pin.sym} 60 -30 2 0 {name=l_MPCUT_60_-30 lab=VDD}
N 20 0 60 0 {lab=VDD}
C {devices/lab_pin.sym} 60 0 2 0 {name=l_MPCUT_60_0 lab=VDD}
N 20 30 60 30 {lab=cut_b}
C {devices/lab_pin.sym} 60 30 2 0 {name=l_MPCUT_60_30 lab=cut_b}
T {min size, one gate} 150 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 140 0 0 {name=MNCUT
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N -20 140 -60 140 {lab=CUT}
C {devices/lab_pin.sym} -60 140 0 0 {name=l_MNCUT_-60_140 lab=CUT}
N 20 110 60 110 {lab=cut_b}
C {devices/lab_pin.sym} 60 110 2 0 {name=l_MNCUT_60_110 lab=cut_b}
N 20 140 60 140 {lab=VSS}
C {devices/lab_pin.sym} 60 140 2 0 {name=l_MNCUT_60_140 lab=VSS}
N 20 170 60 170 {lab=VSS}
C {devices/lab_pin.sym} 60 170 2 0 {name=l_MNCUT_60_170 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 280 0 0 {name=MNCAP
l=0.13u
w=2.0u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N -20 280 -60 280 {lab=cut_b}
C {devices/lab_pin.sym} -60 280 0 0 {name=l_MNCAP_-60_280 lab=cut_b}
N 20 250 60 250 {lab=MATCH}
C {devices/lab_pin.sym} 60 250 2 0 {name=l_MNCAP_60_250 lab=MATCH}
N 20 280 60 280 {lab=VSS}
C {devices/lab_pin.sym} 60 280 2 0 {name=l_MNCAP_60_280 lab=VSS}
N 20 310 60 310 {lab=cap_n}
C {devices/lab_pin.sym} 60 310 2 0 {name=l_MNCAP_60_310 lab=cap_n}
T {W 2u: beats the holding PMOS at sf_cold} 150 235 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 420 0 0 {name=MNMISS
l=0.13u
w=2.0u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N -20 420 -60 420 {lab=MISS}
C {devices/lab_pin.sym} -60 420 0 0 {name=l_MNMISS_-60_420 lab=MISS}
N 20 390 60 390 {lab=cap_n}
C {devices/lab_pin.sym} 60 390 2 0 {name=l_MNMISS_60_390 lab=cap_n}
N 20 420 60 420 {lab=VSS}
C {devices/lab_pin.sym} 60 420 2 0 {name=l_MNMISS_60_420 lab=VSS}
N 20 450 60 450 {lab=VSS}
C {devices/lab_pin.sym} 60 450 2 0 {name=l_MNMISS_60_450 lab=VSS}
T {W 2u: 20 fF pin low in about 100 ps} 150 375 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 560 0 0 {name=MPCAP
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N -20 560 -60 560 {lab=CUT}
C {devices/lab_pin.sym} -60 560 0 0 {name=l_MPCAP_-60_560 lab=CUT}
N 20 530 60 530 {lab=cap_p}
C {devices/lab_pin.sym} 60 530 2 0 {name=l_MPCAP_60_530 lab=cap_p}
N 20 560 60 560 {lab=VDD}
C {devices/lab_pin.sym} 60 560 2 0 {name=l_MPCAP_60_560 lab=VDD}
N 20 590 60 590 {lab=MATCH}
C {devices/lab_pin.sym} 60 590 2 0 {name=l_MPCAP_60_590 lab=MATCH}
T {W 3u each, three high: 20 fF pin high in about 150 ps} 150 515 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 700 0 0 {name=MPMISS
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N -20 700 -60 700 {lab=MISS}
C {devices/lab_pin.sym} -60 700 0 0 {name=l_MPMISS_-60_700 lab=MISS}
N 20 670 60 670 {lab=cap_q}
C {devices/lab_pin.sym} 60 670 2 0 {name=l_MPMISS_60_670 lab=cap_q}
N 20 700 60 700 {lab=VDD}
C {devices/lab_pin.sym} 60 700 2 0 {name=l_MPMISS_60_700 lab=VDD}
N 20 730 60 730 {lab=cap_p}
C {devices/lab_pin.sym} 60 730 2 0 {name=l_MPMISS_60_730 lab=cap_p}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 840 0 0 {name=MPFB
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N -20 840 -60 840 {lab=MATCH}
C {devices/lab_pin.sym} -60 840 0 0 {name=l_MPFB_-60_840 lab=MATCH}
N 20 810 60 810 {lab=VDD}
C {devices/lab_pin.sym} 60 810 2 0 {name=l_MPFB_60_810 lab=VDD}
N 20 840 60 840 {lab=VDD}
C {devices/lab_pin.sym} 60 840 2 0 {name=l_MPFB_60_840 lab=VDD}
N 20 870 60 870 {lab=held}
C {devices/lab_pin.sym} 60 870 2 0 {name=l_MPFB_60_870 lab=held}
T {W 0.3/0.3u: low trip point rides out a short droop} 150 795 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 980 0 0 {name=MNFB
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N -20 980 -60 980 {lab=MATCH}
C {devices/lab_pin.sym} -60 980 0 0 {name=l_MNFB_-60_980 lab=MATCH}
N 20 950 60 950 {lab=held}
C {devices/lab_pin.sym} 60 950 2 0 {name=l_MNFB_60_950 lab=held}
N 20 980 60 980 {lab=VSS}
C {devices/lab_pin.sym} 60 980 2 0 {name=l_MNFB_60_980 lab=VSS}
N 20 1010 60 1010 {lab=VSS}
C {devices/lab_pin.sym} 60 1010 2 0 {name=l_MNFB_60_1010 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1120 0 0 {name=MPHOLD
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N -20 1120 -60 1120 {lab=held}
C {devices/lab_pin.sym} -60 1120 0 0 {name=l_MPHOLD_-60_1120 lab=held}
N 20 1090 60 1090 {lab=VDD}
C {devices/lab_pin.sym} 60 1090 2 0 {name=l_MPHOLD_60_1090 lab=VDD}
N 20 1120 60 1120 {lab=VDD}
C {devices/lab_pin.sym} 60 1120 2 0 {name=l_MPHOLD_60_1120 lab=VDD}
N 20 1150 60 1150 {lab=MATCH}
C {devices/lab_pin.sym} 60 1150 2 0 {name=l_MPHOLD_60_1150 lab=MATCH}
T {PMOS W 1u holds a match, NMOS L 1u loses to the capture PMOS} 150 1075 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1260 0 0 {name=MNHOLD
l=1.0u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N -20 1260 -60 1260 {lab=held}
C {devices/lab_pin.sym} -60 1260 0 0 {name=l_MNHOLD_-60_1260 lab=held}
N 20 1230 60 1230 {lab=MATCH}
C {devices/lab_pin.sym} 60 1230 2 0 {name=l_MNHOLD_60_1230 lab=MATCH}
N 20 1260 60 1260 {lab=VSS}
C {devices/lab_pin.sym} 60 1260 2 0 {name=l_MNHOLD_60_1260 lab=VSS}
N 20 1290 60 1290 {lab=VSS}
C {devices/lab_pin.sym} 60 1290 2 0 {name=l_MNHOLD_60_1290 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 560 0 0 {name=MPPRE
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 680 560 640 560 {lab=pre_b}
C {devices/lab_pin.sym} 640 560 0 0 {name=l_MPPRE_g lab=pre_b}
N 720 530 760 530 {lab=VDD}
C {devices/lab_pin.sym} 760 530 2 0 {name=l_MPPRE_t lab=VDD}
N 720 560 760 560 {lab=VDD}
C {devices/lab_pin.sym} 760 560 2 0 {name=l_MPPRE_b lab=VDD}
N 720 590 760 590 {lab=cap_q}
C {devices/lab_pin.sym} 760 590 2 0 {name=l_MPPRE_s lab=cap_q}
T {W 3u: capture only while PRE_N is high, never pulls MATCH toward PRE_N} 850 515 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 700 0 0 {name=MPPREI
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 680 700 640 700 {lab=PRE_N}
C {devices/lab_pin.sym} 640 700 0 0 {name=l_MPPREI_g lab=PRE_N}
N 720 670 760 670 {lab=VDD}
C {devices/lab_pin.sym} 760 670 2 0 {name=l_MPPREI_t lab=VDD}
N 720 700 760 700 {lab=VDD}
C {devices/lab_pin.sym} 760 700 2 0 {name=l_MPPREI_b lab=VDD}
N 720 730 760 730 {lab=pre_b}
C {devices/lab_pin.sym} 760 730 2 0 {name=l_MPPREI_s lab=pre_b}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 840 0 0 {name=MNPREI
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 680 840 640 840 {lab=PRE_N}
C {devices/lab_pin.sym} 640 840 0 0 {name=l_MNPREI_g lab=PRE_N}
N 720 810 760 810 {lab=pre_b}
C {devices/lab_pin.sym} 760 810 2 0 {name=l_MNPREI_t lab=pre_b}
N 720 840 760 840 {lab=VSS}
C {devices/lab_pin.sym} 760 840 2 0 {name=l_MNPREI_b lab=VSS}
N 720 870 760 870 {lab=VSS}
C {devices/lab_pin.sym} 760 870 2 0 {name=l_MNPREI_s lab=VSS}
T {min size: PRE_N inverter} 850 655 0 0 0.2 0.2 {}
