v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -200 0 0 {name=p1 lab=REN}
C {devices/opin.sym} -400 -170 0 0 {name=p2 lab=VREF}
C {devices/iopin.sym} -400 -140 0 0 {name=p3 lab=VDD}
C {devices/iopin.sym} -400 -110 0 0 {name=p4 lab=VSS}
T {divider} -60 -90 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 0 0 0 0 {name=Rtop
w=0.5e-6
l=1e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=VREF}
T {rhigh 0.5u x 1u, 3.3 kOhm: four equal segments, one above and three below} 90 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 0 110 0 0 {name=Rbottom_a
w=0.5e-6
l=1e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 0 80 0 0 {name=l3 lab=VREF}
C {devices/lab_pin.sym} 0 140 0 0 {name=l4 lab=bottom_a}
C {sg13g2_pr/rhigh.sym} 0 220 0 0 {name=Rbottom_b
w=0.5e-6
l=1e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 0 190 0 0 {name=l5 lab=bottom_a}
C {devices/lab_pin.sym} 0 250 0 0 {name=l6 lab=bottom_b}
C {sg13g2_pr/rhigh.sym} 0 330 0 0 {name=Rbottom_c
w=0.5e-6
l=1e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 0 300 0 0 {name=l7 lab=bottom_b}
C {devices/lab_pin.sym} 0 360 0 0 {name=l8 lab=bottom}
T {enable} 640 -90 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 0 0 0 {name=Menable
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 720 -30 2 0 {name=l9 lab=bottom}
C {devices/lab_pin.sym} 680 0 0 0 {name=l10 lab=REN}
C {devices/lab_pin.sym} 720 30 2 0 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 720 0 2 0 {name=l12 lab=VSS}
T {W 4u: about 150 ohm, under 1 percent of the bottom leg} 790 -10 0 0 0.15 0.15 {}
