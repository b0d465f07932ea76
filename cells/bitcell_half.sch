v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bitcell_half.sch  one inverter and access device of the 6T cell} -300 -320 0 0 0.4 0.4 {}
C {ipin.sym} -300 -240 0 0 {name=p1 lab=IN}
C {iopin.sym} -300 -210 0 0 {name=p2 lab=OUT}
C {ipin.sym} -300 -180 0 0 {name=p3 lab=WL}
C {iopin.sym} -300 -150 0 0 {name=p4 lab=BL}
C {iopin.sym} -300 -120 0 0 {name=p5 lab=VDD}
C {iopin.sym} -300 -90 0 0 {name=p6 lab=VSS}
T {pull-up} -120 -270 0 0 0.25 0.25 {}
T {minimum width, the weakest device, so a write wins easily} -120 -250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -80 -180 0 0 {name=M1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -100 -180 0 0 {name=l1 lab=IN}
C {lab_pin.sym} -60 -210 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} -60 -150 0 1 {name=l3 lab=OUT}
C {lab_pin.sym} -60 -180 0 1 {name=l4 lab=VDD}
T {pull-down} -120 -90 0 0 0.25 0.25 {}
T {cell ratio 2 over the access device for read SNM at fs} -120 -70 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -80 0 0 0 {name=M2 l=0.13u w=0.40u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -100 0 0 0 {name=l5 lab=IN}
C {lab_pin.sym} -60 -30 0 1 {name=l6 lab=OUT}
C {lab_pin.sym} -60 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} -60 0 0 1 {name=l8 lab=VSS}
T {access device} -120 90 0 0 0.25 0.25 {}
T {0.20 um sets the read current, near 54 uA at tt through the pull-down} -120 110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -80 180 0 0 {name=M3 l=0.13u w=0.20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -100 180 0 0 {name=l9 lab=WL}
C {lab_pin.sym} -60 150 0 1 {name=l10 lab=BL}
C {lab_pin.sym} -60 210 0 1 {name=l11 lab=OUT}
C {lab_pin.sym} -60 180 0 1 {name=l12 lab=VSS}
