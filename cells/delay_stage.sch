v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {delay_stage.sch  current-starved delay stage with select} -300 -420 0 0 0.4 0.4 {}
C {ipin.sym} -300 -340 0 0 {name=p1 lab=IN}
C {ipin.sym} -300 -310 0 0 {name=p2 lab=SEL}
C {opin.sym} -300 -280 0 0 {name=p3 lab=OUT}
C {iopin.sym} -300 -250 0 0 {name=p4 lab=VDDP}
C {iopin.sym} -300 -220 0 0 {name=p5 lab=VSS}
T {starved inverter} -40 -300 0 0 0.25 0.25 {}
T {return of the slow node within the START low time of a 3.5 ns cycle} -40 -260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -180 0 0 {name=M1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -180 0 0 {name=l1 lab=IN}
C {lab_pin.sym} 20 -210 0 1 {name=l2 lab=VDDP}
C {lab_pin.sym} 20 -150 0 1 {name=l3 lab=OUT}
C {lab_pin.sym} 20 -180 0 1 {name=l4 lab=VDDP}
T {holds OUT high while not selected} -40 -80 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l5 lab=SEL}
C {lab_pin.sym} 20 -30 0 1 {name=l6 lab=VDDP}
C {lab_pin.sym} 20 30 0 1 {name=l7 lab=OUT}
C {lab_pin.sym} 20 0 0 1 {name=l8 lab=VDDP}
T {wide, so the cell copy sets the current} -40 100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 180 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 180 0 0 {name=l9 lab=IN}
C {lab_pin.sym} 20 150 0 1 {name=l10 lab=OUT}
C {lab_pin.sym} 20 210 0 1 {name=l11 lab=X}
C {lab_pin.sym} 20 180 0 1 {name=l12 lab=VSS}
T {wide, so the cell copy sets the current} -40 280 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 360 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 360 0 0 {name=l13 lab=SEL}
C {lab_pin.sym} 20 330 0 1 {name=l14 lab=X}
C {lab_pin.sym} 20 390 0 1 {name=l15 lab=Y}
C {lab_pin.sym} 20 360 0 1 {name=l16 lab=VSS}
T {copy of the cell access device} -40 460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 540 0 0 {name=M5 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 540 0 0 {name=l17 lab=VDDP}
C {lab_pin.sym} 20 510 0 1 {name=l18 lab=Y}
C {lab_pin.sym} 20 570 0 1 {name=l19 lab=Z0}
C {lab_pin.sym} 20 540 0 1 {name=l20 lab=VSS}
T {copy of the cell pull-down} -40 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 720 0 0 {name=M6 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 720 0 0 {name=l21 lab=VDDP}
C {lab_pin.sym} 20 690 0 1 {name=l22 lab=Z0}
C {lab_pin.sym} 20 750 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 20 720 0 1 {name=l24 lab=VSS}
T {copy of the cell access device} -40 820 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=M7 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 900 0 0 {name=l25 lab=VDDP}
C {lab_pin.sym} 20 870 0 1 {name=l26 lab=Y}
C {lab_pin.sym} 20 930 0 1 {name=l27 lab=Z1}
C {lab_pin.sym} 20 900 0 1 {name=l28 lab=VSS}
T {copy of the cell pull-down} -40 1000 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1080 0 0 {name=M8 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1080 0 0 {name=l29 lab=VDDP}
C {lab_pin.sym} 20 1050 0 1 {name=l30 lab=Z1}
C {lab_pin.sym} 20 1110 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 20 1080 0 1 {name=l32 lab=VSS}

