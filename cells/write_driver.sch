v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {write_driver.sch  pulls one bitline low while WDE is high} -300 -320 0 0 0.4 0.4 {}
C {ipin.sym} -300 -240 0 0 {name=p1 lab=WDE}
C {ipin.sym} -300 -210 0 0 {name=p2 lab=D}
C {iopin.sym} -300 -180 0 0 {name=p3 lab=BL}
C {iopin.sym} -300 -150 0 0 {name=p4 lab=BLB}
C {iopin.sym} -300 -120 0 0 {name=p5 lab=VDDP}
C {iopin.sym} -300 -90 0 0 {name=p6 lab=VSS}
T {data complement} 160 -270 0 0 0.25 0.25 {}
T {D settles long before WDE, so the inverter is small} 160 -250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -180 0 0 {name=M1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -180 0 0 {name=l1 lab=D}
C {lab_pin.sym} 220 -210 0 1 {name=l2 lab=VDDP}
C {lab_pin.sym} 220 -150 0 1 {name=l3 lab=D_B}
C {lab_pin.sym} 220 -180 0 1 {name=l4 lab=VDDP}
T {data complement} 160 -50 0 0 0.25 0.25 {}
T {as the pull-up} 160 -30 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 40 0 0 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 40 0 0 {name=l5 lab=D}
C {lab_pin.sym} 220 10 0 1 {name=l6 lab=D_B}
C {lab_pin.sym} 220 70 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 220 40 0 1 {name=l8 lab=VSS}
T {BL pull-down, enable} 580 -270 0 0 0.25 0.25 {}
T {on the bitline side, so the stack node stays off BL while idle} 580 -250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 -180 0 0 {name=M3 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 -180 0 0 {name=l9 lab=WDE}
C {lab_pin.sym} 640 -210 0 1 {name=l10 lab=BL}
C {lab_pin.sym} 640 -150 0 1 {name=l11 lab=N1}
C {lab_pin.sym} 640 -180 0 1 {name=l12 lab=VSS}
T {BL pull-down, data} 580 -50 0 0 0.25 0.25 {}
T {the 1.5 um pair flips the cell 0.2 ns after WL at sf} 580 -30 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 40 0 0 {name=M4 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 40 0 0 {name=l13 lab=D_B}
C {lab_pin.sym} 640 10 0 1 {name=l14 lab=N1}
C {lab_pin.sym} 640 70 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 640 40 0 1 {name=l16 lab=VSS}
T {BLB pull-down, enable} 1000 -270 0 0 0.25 0.25 {}
T {as BL} 1000 -250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 -180 0 0 {name=M5 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -180 0 0 {name=l17 lab=WDE}
C {lab_pin.sym} 1060 -210 0 1 {name=l18 lab=BLB}
C {lab_pin.sym} 1060 -150 0 1 {name=l19 lab=N2}
C {lab_pin.sym} 1060 -180 0 1 {name=l20 lab=VSS}
T {BLB pull-down, data} 1000 -50 0 0 0.25 0.25 {}
T {as BL} 1000 -30 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 40 0 0 {name=M6 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 40 0 0 {name=l21 lab=D}
C {lab_pin.sym} 1060 10 0 1 {name=l22 lab=N2}
C {lab_pin.sym} 1060 70 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 1060 40 0 1 {name=l24 lab=VSS}
