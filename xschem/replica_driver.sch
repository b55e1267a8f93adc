v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -200 0 0 {name=p1 lab=PRE_N}
C {devices/ipin.sym} -400 -170 0 0 {name=p2 lab=SE}
C {devices/iopin.sym} -400 -140 0 0 {name=p3 lab=RSL}
C {devices/iopin.sym} -400 -110 0 0 {name=p4 lab=DL1}
C {devices/iopin.sym} -400 -80 0 0 {name=p5 lab=DL2}
C {devices/iopin.sym} -400 -50 0 0 {name=p6 lab=DL3}
C {devices/iopin.sym} -400 -20 0 0 {name=p7 lab=DL4}
C {devices/iopin.sym} -400 10 0 0 {name=p8 lab=DL5}
C {devices/iopin.sym} -400 40 0 0 {name=p9 lab=DL6}
C {devices/iopin.sym} -400 70 0 0 {name=p10 lab=DL7}
C {devices/iopin.sym} -400 100 0 0 {name=p11 lab=DL8}
C {devices/iopin.sym} -400 130 0 0 {name=p12 lab=DL9}
C {devices/iopin.sym} -400 160 0 0 {name=p13 lab=DL10}
C {devices/iopin.sym} -400 190 0 0 {name=p14 lab=DL11}
C {devices/iopin.sym} -400 220 0 0 {name=p15 lab=DL12}
C {devices/iopin.sym} -400 250 0 0 {name=p16 lab=DL13}
C {devices/iopin.sym} -400 280 0 0 {name=p17 lab=DL14}
C {devices/iopin.sym} -400 310 0 0 {name=p18 lab=DL15}
C {devices/iopin.sym} -400 340 0 0 {name=p19 lab=VDD}
C {devices/iopin.sym} -400 370 0 0 {name=p20 lab=VSS}
T {replica search line} -60 -90 0 0 0.3 0.3 {}
T {a 1/16 copy of a column's search pull-down and its gate logic, so RSL carries one match line as a line carries 16} -60 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 60 0 0 {name=Mprecharge_rsl
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 60 0 0 {name=l1 sig_type=std_logic lab=SE}
C {devices/lab_pin.sym} 20 30 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 90 0 1 {name=l3 sig_type=std_logic lab=RSL}
C {devices/lab_pin.sym} 20 60 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {W 0.15u: smallest device, near 1/16 of the column's 1.5u. Gate on SE, so the replica resets at DONE, not at PRE_N} 90 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 170 0 0 {name=Mp_search_rsl_n
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 170 0 0 {name=l5 sig_type=std_logic lab=SE}
C {devices/lab_pin.sym} 20 140 0 1 {name=l6 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 200 0 1 {name=l7 sig_type=std_logic lab=search_rsl_n}
C {devices/lab_pin.sym} 20 170 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {W 0.3u: the column's search NAND, scaled to its load} 90 160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 280 0 0 {name=Mn_search_rsl_n
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 280 0 0 {name=l9 sig_type=std_logic lab=SE}
C {devices/lab_pin.sym} 20 250 0 1 {name=l10 sig_type=std_logic lab=search_rsl_n}
C {devices/lab_pin.sym} 20 310 0 1 {name=l11 sig_type=std_logic lab=search_rsl_s}
C {devices/lab_pin.sym} 20 280 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {W 0.3u: the column's search NAND, scaled to its load} 90 270 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 390 0 0 {name=Mn_search_rsl_n_select
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 390 0 0 {name=l13 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 360 0 1 {name=l14 sig_type=std_logic lab=search_rsl_s}
C {devices/lab_pin.sym} 20 420 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 390 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {W 0.3u: always selected, RSL falls in every search} 90 380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 500 0 0 {name=Mp_pull_rsl_search
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 500 0 0 {name=l17 sig_type=std_logic lab=search_rsl_n}
C {devices/lab_pin.sym} 20 470 0 1 {name=l18 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 530 0 1 {name=l19 sig_type=std_logic lab=pull_rsl}
C {devices/lab_pin.sym} 20 500 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {W 0.3u: the column's pull-down gate NAND, scaled to its load} 90 490 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 610 0 0 {name=Mn_pull_rsl_search
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 610 0 0 {name=l21 sig_type=std_logic lab=search_rsl_n}
C {devices/lab_pin.sym} 20 580 0 1 {name=l22 sig_type=std_logic lab=pull_rsl}
C {devices/lab_pin.sym} 20 640 0 1 {name=l23 sig_type=std_logic lab=pull_rsl_s}
C {devices/lab_pin.sym} 20 610 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {W 0.3u: the column's pull-down gate NAND, scaled to its load} 90 600 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 720 0 0 {name=Mn_pull_rsl_write
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 720 0 0 {name=l25 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 690 0 1 {name=l26 sig_type=std_logic lab=pull_rsl_s}
C {devices/lab_pin.sym} 20 750 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 720 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {W 0.3u: write side idle, gate tied high} 90 710 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 830 0 0 {name=Mpull_rsl
l=0.13u
w=0.75u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 830 0 0 {name=l29 sig_type=std_logic lab=pull_rsl}
C {devices/lab_pin.sym} 20 800 0 1 {name=l30 sig_type=std_logic lab=RSL}
C {devices/lab_pin.sym} 20 860 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 830 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {W 0.75u: 1/16 of the column's 12u pull-down} 90 820 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 940 0 0 {name=Mup_rsl
l=0.13u
w=1.1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 940 0 0 {name=l33 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 910 0 1 {name=l34 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 970 0 1 {name=l35 sig_type=std_logic lab=RSL}
C {devices/lab_pin.sym} 20 940 0 1 {name=l36 sig_type=std_logic lab=VDD}
T {W 1.1u: off, 1/16 of the column's 18u up device for its junction} 90 930 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1050 0 0 {name=Mkeep_rsl
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 1050 0 0 {name=l37 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 1020 0 1 {name=l38 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 1080 0 1 {name=l39 sig_type=std_logic lab=RSL}
C {devices/lab_pin.sym} 20 1050 0 1 {name=l40 sig_type=std_logic lab=VDD}
T {W 0.4u: off, 1/16 of the column's 6u keeper for its junction} 90 1040 0 0 0.15 0.15 {}
C {devices/capa.sym} 0 1160 0 0 {name=Cwire_rsl
m=1
value=0.75f}
C {devices/lab_pin.sym} 0 1130 0 0 {name=l41 sig_type=std_logic lab=RSL}
C {devices/lab_pin.sym} 0 1190 0 0 {name=l42 sig_type=std_logic lab=VSS}
T {wire estimate, 1/16 of a line's 12 fF} 90 1150 0 0 0.15 0.15 {}
T {dummy lines} 640 -90 0 0 0.3 0.3 {}
T {each dummy line feeds one replica cell, so its keeper is sized for that cell and not for a line of 16} 640 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 60 0 0 {name=Mp_search_n
l=0.13u
w=10u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 680 60 0 0 {name=l43 sig_type=std_logic lab=SE}
C {devices/lab_pin.sym} 720 30 0 1 {name=l44 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 90 0 1 {name=l45 sig_type=std_logic lab=search_n}
C {devices/lab_pin.sym} 720 60 0 1 {name=l46 sig_type=std_logic lab=VDD}
T {W 10u: 15 keeper gates up within 0.1 ns of SE falling at tt} 790 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 170 0 0 {name=Mn_search_n
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 680 170 0 0 {name=l47 sig_type=std_logic lab=SE}
C {devices/lab_pin.sym} 720 140 0 1 {name=l48 sig_type=std_logic lab=search_n}
C {devices/lab_pin.sym} 720 200 0 1 {name=l49 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 170 0 1 {name=l50 sig_type=std_logic lab=VSS}
T {W 0.6u: keepers on well before the replica cells draw, small SE load} 790 160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 280 0 0 {name=Mprecharge_dl1
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 680 280 0 0 {name=l51 sig_type=std_logic lab=PRE_N}
C {devices/lab_pin.sym} 720 250 0 1 {name=l52 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 310 0 1 {name=l53 sig_type=std_logic lab=DL1}
C {devices/lab_pin.sym} 720 280 0 1 {name=l54 sig_type=std_logic lab=VDD}
T {W 1.5u: same precharge as a column} 790 270 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 390 0 0 {name=Mkeep_dl1
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 680 390 0 0 {name=l55 sig_type=std_logic lab=search_n}
C {devices/lab_pin.sym} 720 360 0 1 {name=l56 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 420 0 1 {name=l57 sig_type=std_logic lab=DL1}
C {devices/lab_pin.sym} 720 390 0 1 {name=l58 sig_type=std_logic lab=VDD}
T {W 4u: one replica cell at fs_hot within 50 mV} 790 380 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 700 500 0 0 {name=Cline_dl1
model=cap_cmim
w=4.5u
l=4.5u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 700 470 0 0 {name=l59 sig_type=std_logic lab=DL1}
C {devices/lab_pin.sym} 700 530 0 0 {name=l60 sig_type=std_logic lab=VSS}
T {31 fF: a held line's 35 fF less the replica cell, precharge and keeper} 790 490 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 610 0 0 {name=Mprecharge_dl2
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 680 610 0 0 {name=l61 sig_type=std_logic lab=PRE_N}
C {devices/lab_pin.sym} 720 580 0 1 {name=l62 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 640 0 1 {name=l63 sig_type=std_logic lab=DL2}
C {devices/lab_pin.sym} 720 610 0 1 {name=l64 sig_type=std_logic lab=VDD}
T {W 1.5u: same precharge as a column} 790 600 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 720 0 0 {name=Mkeep_dl2
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 680 720 0 0 {name=l65 sig_type=std_logic lab=search_n}
C {devices/lab_pin.sym} 720 690 0 1 {name=l66 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 750 0 1 {name=l67 sig_type=std_logic lab=DL2}
C {devices/lab_pin.sym} 720 720 0 1 {name=l68 sig_type=std_logic lab=VDD}
T {W 4u: one replica cell at fs_hot within 50 mV} 790 710 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 700 830 0 0 {name=Cline_dl2
model=cap_cmim
w=4.5u
l=4.5u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 700 800 0 0 {name=l69 sig_type=std_logic lab=DL2}
C {devices/lab_pin.sym} 700 860 0 0 {name=l70 sig_type=std_logic lab=VSS}
T {31 fF: a held line's 35 fF less the replica cell, precharge and keeper} 790 820 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 940 0 0 {name=Mprecharge_dl3
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 680 940 0 0 {name=l71 sig_type=std_logic lab=PRE_N}
C {devices/lab_pin.sym} 720 910 0 1 {name=l72 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 970 0 1 {name=l73 sig_type=std_logic lab=DL3}
C {devices/lab_pin.sym} 720 940 0 1 {name=l74 sig_type=std_logic lab=VDD}
T {W 1.5u: same precharge as a column} 790 930 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1050 0 0 {name=Mkeep_dl3
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 680 1050 0 0 {name=l75 sig_type=std_logic lab=search_n}
C {devices/lab_pin.sym} 720 1020 0 1 {name=l76 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 1080 0 1 {name=l77 sig_type=std_logic lab=DL3}
C {devices/lab_pin.sym} 720 1050 0 1 {name=l78 sig_type=std_logic lab=VDD}
T {W 4u: one replica cell at fs_hot within 50 mV} 790 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 700 1160 0 0 {name=Cline_dl3
model=cap_cmim
w=4.5u
l=4.5u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 700 1130 0 0 {name=l79 sig_type=std_logic lab=DL3}
C {devices/lab_pin.sym} 700 1190 0 0 {name=l80 sig_type=std_logic lab=VSS}
T {31 fF: a held line's 35 fF less the replica cell, precharge and keeper} 790 1150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1270 0 0 {name=Mprecharge_dl4
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 680 1270 0 0 {name=l81 sig_type=std_logic lab=PRE_N}
C {devices/lab_pin.sym} 720 1240 0 1 {name=l82 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 1300 0 1 {name=l83 sig_type=std_logic lab=DL4}
C {devices/lab_pin.sym} 720 1270 0 1 {name=l84 sig_type=std_logic lab=VDD}
T {W 1.5u: same precharge as a column} 790 1260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1380 0 0 {name=Mkeep_dl4
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 680 1380 0 0 {name=l85 sig_type=std_logic lab=search_n}
C {devices/lab_pin.sym} 720 1350 0 1 {name=l86 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 1410 0 1 {name=l87 sig_type=std_logic lab=DL4}
C {devices/lab_pin.sym} 720 1380 0 1 {name=l88 sig_type=std_logic lab=VDD}
T {W 4u: one replica cell at fs_hot within 50 mV} 790 1370 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 700 1490 0 0 {name=Cline_dl4
model=cap_cmim
w=4.5u
l=4.5u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 700 1460 0 0 {name=l89 sig_type=std_logic lab=DL4}
C {devices/lab_pin.sym} 700 1520 0 0 {name=l90 sig_type=std_logic lab=VSS}
T {31 fF: a held line's 35 fF less the replica cell, precharge and keeper} 790 1480 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1600 0 0 {name=Mprecharge_dl5
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 680 1600 0 0 {name=l91 sig_type=std_logic lab=PRE_N}
C {devices/lab_pin.sym} 720 1570 0 1 {name=l92 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 1630 0 1 {name=l93 sig_type=std_logic lab=DL5}
C {devices/lab_pin.sym} 720 1600 0 1 {name=l94 sig_type=std_logic lab=VDD}
T {W 1.5u: same precharge as a column} 790 1590 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1710 0 0 {name=Mkeep_dl5
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 680 1710 0 0 {name=l95 sig_type=std_logic lab=search_n}
C {devices/lab_pin.sym} 720 1680 0 1 {name=l96 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 1740 0 1 {name=l97 sig_type=std_logic lab=DL5}
C {devices/lab_pin.sym} 720 1710 0 1 {name=l98 sig_type=std_logic lab=VDD}
T {W 4u: one replica cell at fs_hot within 50 mV} 790 1700 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 700 1820 0 0 {name=Cline_dl5
model=cap_cmim
w=4.5u
l=4.5u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 700 1790 0 0 {name=l99 sig_type=std_logic lab=DL5}
C {devices/lab_pin.sym} 700 1850 0 0 {name=l100 sig_type=std_logic lab=VSS}
T {31 fF: a held line's 35 fF less the replica cell, precharge and keeper} 790 1810 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1930 0 0 {name=Mprecharge_dl6
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 680 1930 0 0 {name=l101 sig_type=std_logic lab=PRE_N}
C {devices/lab_pin.sym} 720 1900 0 1 {name=l102 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 1960 0 1 {name=l103 sig_type=std_logic lab=DL6}
C {devices/lab_pin.sym} 720 1930 0 1 {name=l104 sig_type=std_logic lab=VDD}
T {W 1.5u: same precharge as a column} 790 1920 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 2040 0 0 {name=Mkeep_dl6
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 680 2040 0 0 {name=l105 sig_type=std_logic lab=search_n}
C {devices/lab_pin.sym} 720 2010 0 1 {name=l106 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 2070 0 1 {name=l107 sig_type=std_logic lab=DL6}
C {devices/lab_pin.sym} 720 2040 0 1 {name=l108 sig_type=std_logic lab=VDD}
T {W 4u: one replica cell at fs_hot within 50 mV} 790 2030 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 700 2150 0 0 {name=Cline_dl6
model=cap_cmim
w=4.5u
l=4.5u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 700 2120 0 0 {name=l109 sig_type=std_logic lab=DL6}
C {devices/lab_pin.sym} 700 2180 0 0 {name=l110 sig_type=std_logic lab=VSS}
T {31 fF: a held line's 35 fF less the replica cell, precharge and keeper} 790 2140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 2260 0 0 {name=Mprecharge_dl7
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 680 2260 0 0 {name=l111 sig_type=std_logic lab=PRE_N}
C {devices/lab_pin.sym} 720 2230 0 1 {name=l112 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 2290 0 1 {name=l113 sig_type=std_logic lab=DL7}
C {devices/lab_pin.sym} 720 2260 0 1 {name=l114 sig_type=std_logic lab=VDD}
T {W 1.5u: same precharge as a column} 790 2250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 2370 0 0 {name=Mkeep_dl7
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 680 2370 0 0 {name=l115 sig_type=std_logic lab=search_n}
C {devices/lab_pin.sym} 720 2340 0 1 {name=l116 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 2400 0 1 {name=l117 sig_type=std_logic lab=DL7}
C {devices/lab_pin.sym} 720 2370 0 1 {name=l118 sig_type=std_logic lab=VDD}
T {W 4u: one replica cell at fs_hot within 50 mV} 790 2360 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 700 2480 0 0 {name=Cline_dl7
model=cap_cmim
w=4.5u
l=4.5u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 700 2450 0 0 {name=l119 sig_type=std_logic lab=DL7}
C {devices/lab_pin.sym} 700 2510 0 0 {name=l120 sig_type=std_logic lab=VSS}
T {31 fF: a held line's 35 fF less the replica cell, precharge and keeper} 790 2470 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 2590 0 0 {name=Mprecharge_dl8
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 680 2590 0 0 {name=l121 sig_type=std_logic lab=PRE_N}
C {devices/lab_pin.sym} 720 2560 0 1 {name=l122 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 2620 0 1 {name=l123 sig_type=std_logic lab=DL8}
C {devices/lab_pin.sym} 720 2590 0 1 {name=l124 sig_type=std_logic lab=VDD}
T {W 1.5u: same precharge as a column} 790 2580 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 2700 0 0 {name=Mkeep_dl8
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 680 2700 0 0 {name=l125 sig_type=std_logic lab=search_n}
C {devices/lab_pin.sym} 720 2670 0 1 {name=l126 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 2730 0 1 {name=l127 sig_type=std_logic lab=DL8}
C {devices/lab_pin.sym} 720 2700 0 1 {name=l128 sig_type=std_logic lab=VDD}
T {W 4u: one replica cell at fs_hot within 50 mV} 790 2690 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 700 2810 0 0 {name=Cline_dl8
model=cap_cmim
w=4.5u
l=4.5u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 700 2780 0 0 {name=l129 sig_type=std_logic lab=DL8}
C {devices/lab_pin.sym} 700 2840 0 0 {name=l130 sig_type=std_logic lab=VSS}
T {31 fF: a held line's 35 fF less the replica cell, precharge and keeper} 790 2800 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 2920 0 0 {name=Mprecharge_dl9
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 680 2920 0 0 {name=l131 sig_type=std_logic lab=PRE_N}
C {devices/lab_pin.sym} 720 2890 0 1 {name=l132 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 2950 0 1 {name=l133 sig_type=std_logic lab=DL9}
C {devices/lab_pin.sym} 720 2920 0 1 {name=l134 sig_type=std_logic lab=VDD}
T {W 1.5u: same precharge as a column} 790 2910 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 3030 0 0 {name=Mkeep_dl9
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 680 3030 0 0 {name=l135 sig_type=std_logic lab=search_n}
C {devices/lab_pin.sym} 720 3000 0 1 {name=l136 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 3060 0 1 {name=l137 sig_type=std_logic lab=DL9}
C {devices/lab_pin.sym} 720 3030 0 1 {name=l138 sig_type=std_logic lab=VDD}
T {W 4u: one replica cell at fs_hot within 50 mV} 790 3020 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 700 3140 0 0 {name=Cline_dl9
model=cap_cmim
w=4.5u
l=4.5u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 700 3110 0 0 {name=l139 sig_type=std_logic lab=DL9}
C {devices/lab_pin.sym} 700 3170 0 0 {name=l140 sig_type=std_logic lab=VSS}
T {31 fF: a held line's 35 fF less the replica cell, precharge and keeper} 790 3130 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 3250 0 0 {name=Mprecharge_dl10
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 680 3250 0 0 {name=l141 sig_type=std_logic lab=PRE_N}
C {devices/lab_pin.sym} 720 3220 0 1 {name=l142 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 3280 0 1 {name=l143 sig_type=std_logic lab=DL10}
C {devices/lab_pin.sym} 720 3250 0 1 {name=l144 sig_type=std_logic lab=VDD}
T {W 1.5u: same precharge as a column} 790 3240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 3360 0 0 {name=Mkeep_dl10
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 680 3360 0 0 {name=l145 sig_type=std_logic lab=search_n}
C {devices/lab_pin.sym} 720 3330 0 1 {name=l146 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 3390 0 1 {name=l147 sig_type=std_logic lab=DL10}
C {devices/lab_pin.sym} 720 3360 0 1 {name=l148 sig_type=std_logic lab=VDD}
T {W 4u: one replica cell at fs_hot within 50 mV} 790 3350 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 700 3470 0 0 {name=Cline_dl10
model=cap_cmim
w=4.5u
l=4.5u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 700 3440 0 0 {name=l149 sig_type=std_logic lab=DL10}
C {devices/lab_pin.sym} 700 3500 0 0 {name=l150 sig_type=std_logic lab=VSS}
T {31 fF: a held line's 35 fF less the replica cell, precharge and keeper} 790 3460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 3580 0 0 {name=Mprecharge_dl11
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 680 3580 0 0 {name=l151 sig_type=std_logic lab=PRE_N}
C {devices/lab_pin.sym} 720 3550 0 1 {name=l152 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 3610 0 1 {name=l153 sig_type=std_logic lab=DL11}
C {devices/lab_pin.sym} 720 3580 0 1 {name=l154 sig_type=std_logic lab=VDD}
T {W 1.5u: same precharge as a column} 790 3570 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 3690 0 0 {name=Mkeep_dl11
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 680 3690 0 0 {name=l155 sig_type=std_logic lab=search_n}
C {devices/lab_pin.sym} 720 3660 0 1 {name=l156 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 3720 0 1 {name=l157 sig_type=std_logic lab=DL11}
C {devices/lab_pin.sym} 720 3690 0 1 {name=l158 sig_type=std_logic lab=VDD}
T {W 4u: one replica cell at fs_hot within 50 mV} 790 3680 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 700 3800 0 0 {name=Cline_dl11
model=cap_cmim
w=4.5u
l=4.5u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 700 3770 0 0 {name=l159 sig_type=std_logic lab=DL11}
C {devices/lab_pin.sym} 700 3830 0 0 {name=l160 sig_type=std_logic lab=VSS}
T {31 fF: a held line's 35 fF less the replica cell, precharge and keeper} 790 3790 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 3910 0 0 {name=Mprecharge_dl12
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 680 3910 0 0 {name=l161 sig_type=std_logic lab=PRE_N}
C {devices/lab_pin.sym} 720 3880 0 1 {name=l162 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 3940 0 1 {name=l163 sig_type=std_logic lab=DL12}
C {devices/lab_pin.sym} 720 3910 0 1 {name=l164 sig_type=std_logic lab=VDD}
T {W 1.5u: same precharge as a column} 790 3900 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 4020 0 0 {name=Mkeep_dl12
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 680 4020 0 0 {name=l165 sig_type=std_logic lab=search_n}
C {devices/lab_pin.sym} 720 3990 0 1 {name=l166 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 4050 0 1 {name=l167 sig_type=std_logic lab=DL12}
C {devices/lab_pin.sym} 720 4020 0 1 {name=l168 sig_type=std_logic lab=VDD}
T {W 4u: one replica cell at fs_hot within 50 mV} 790 4010 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 700 4130 0 0 {name=Cline_dl12
model=cap_cmim
w=4.5u
l=4.5u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 700 4100 0 0 {name=l169 sig_type=std_logic lab=DL12}
C {devices/lab_pin.sym} 700 4160 0 0 {name=l170 sig_type=std_logic lab=VSS}
T {31 fF: a held line's 35 fF less the replica cell, precharge and keeper} 790 4120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 4240 0 0 {name=Mprecharge_dl13
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 680 4240 0 0 {name=l171 sig_type=std_logic lab=PRE_N}
C {devices/lab_pin.sym} 720 4210 0 1 {name=l172 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 4270 0 1 {name=l173 sig_type=std_logic lab=DL13}
C {devices/lab_pin.sym} 720 4240 0 1 {name=l174 sig_type=std_logic lab=VDD}
T {W 1.5u: same precharge as a column} 790 4230 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 4350 0 0 {name=Mkeep_dl13
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 680 4350 0 0 {name=l175 sig_type=std_logic lab=search_n}
C {devices/lab_pin.sym} 720 4320 0 1 {name=l176 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 4380 0 1 {name=l177 sig_type=std_logic lab=DL13}
C {devices/lab_pin.sym} 720 4350 0 1 {name=l178 sig_type=std_logic lab=VDD}
T {W 4u: one replica cell at fs_hot within 50 mV} 790 4340 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 700 4460 0 0 {name=Cline_dl13
model=cap_cmim
w=4.5u
l=4.5u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 700 4430 0 0 {name=l179 sig_type=std_logic lab=DL13}
C {devices/lab_pin.sym} 700 4490 0 0 {name=l180 sig_type=std_logic lab=VSS}
T {31 fF: a held line's 35 fF less the replica cell, precharge and keeper} 790 4450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 4570 0 0 {name=Mprecharge_dl14
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 680 4570 0 0 {name=l181 sig_type=std_logic lab=PRE_N}
C {devices/lab_pin.sym} 720 4540 0 1 {name=l182 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 4600 0 1 {name=l183 sig_type=std_logic lab=DL14}
C {devices/lab_pin.sym} 720 4570 0 1 {name=l184 sig_type=std_logic lab=VDD}
T {W 1.5u: same precharge as a column} 790 4560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 4680 0 0 {name=Mkeep_dl14
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 680 4680 0 0 {name=l185 sig_type=std_logic lab=search_n}
C {devices/lab_pin.sym} 720 4650 0 1 {name=l186 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 4710 0 1 {name=l187 sig_type=std_logic lab=DL14}
C {devices/lab_pin.sym} 720 4680 0 1 {name=l188 sig_type=std_logic lab=VDD}
T {W 4u: one replica cell at fs_hot within 50 mV} 790 4670 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 700 4790 0 0 {name=Cline_dl14
model=cap_cmim
w=4.5u
l=4.5u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 700 4760 0 0 {name=l189 sig_type=std_logic lab=DL14}
C {devices/lab_pin.sym} 700 4820 0 0 {name=l190 sig_type=std_logic lab=VSS}
T {31 fF: a held line's 35 fF less the replica cell, precharge and keeper} 790 4780 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 4900 0 0 {name=Mprecharge_dl15
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 680 4900 0 0 {name=l191 sig_type=std_logic lab=PRE_N}
C {devices/lab_pin.sym} 720 4870 0 1 {name=l192 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 4930 0 1 {name=l193 sig_type=std_logic lab=DL15}
C {devices/lab_pin.sym} 720 4900 0 1 {name=l194 sig_type=std_logic lab=VDD}
T {W 1.5u: same precharge as a column} 790 4890 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 5010 0 0 {name=Mkeep_dl15
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 680 5010 0 0 {name=l195 sig_type=std_logic lab=search_n}
C {devices/lab_pin.sym} 720 4980 0 1 {name=l196 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 5040 0 1 {name=l197 sig_type=std_logic lab=DL15}
C {devices/lab_pin.sym} 720 5010 0 1 {name=l198 sig_type=std_logic lab=VDD}
T {W 4u: one replica cell at fs_hot within 50 mV} 790 5000 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 700 5120 0 0 {name=Cline_dl15
model=cap_cmim
w=4.5u
l=4.5u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 700 5090 0 0 {name=l199 sig_type=std_logic lab=DL15}
C {devices/lab_pin.sym} 700 5150 0 0 {name=l200 sig_type=std_logic lab=VSS}
T {31 fF: a held line's 35 fF less the replica cell, precharge and keeper} 790 5110 0 0 0.15 0.15 {}
