v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {write_driver.sch  drives the bitline pair while WDE is high} -300 -320 0 0 0.4 0.4 {}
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
T {enable complement} 1420 -270 0 0 0.25 0.25 {}
T {its rise only ends the hold} 1420 -250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 -180 0 0 {name=M7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1440 -180 0 0 {name=l25 lab=WDE}
C {lab_pin.sym} 1480 -210 0 1 {name=l26 lab=VDDP}
C {lab_pin.sym} 1480 -150 0 1 {name=l27 lab=WDE_B}
C {lab_pin.sym} 1480 -180 0 1 {name=l28 lab=VDDP}
T {enable complement} 1420 -50 0 0 0.25 0.25 {}
T {turns the hold on within a gate of WDE} 1420 -30 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 40 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1440 40 0 0 {name=l29 lab=WDE}
C {lab_pin.sym} 1480 10 0 1 {name=l30 lab=WDE_B}
C {lab_pin.sym} 1480 70 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 1480 40 0 1 {name=l32 lab=VSS}
T {BL hold, data} 1840 -270 0 0 0.25 0.25 {}
T {the pair holds BL within 0.1 V while the flipping cell sinks its read current} 1840 -250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 -180 0 0 {name=M9 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1860 -180 0 0 {name=l33 lab=D_B}
C {lab_pin.sym} 1900 -210 0 1 {name=l34 lab=VDDP}
C {lab_pin.sym} 1900 -150 0 1 {name=l35 lab=P1}
C {lab_pin.sym} 1900 -180 0 1 {name=l36 lab=VDDP}
T {BL hold, enable} 1840 -50 0 0 0.25 0.25 {}
T {on the bitline side, as in the pull-down} 1840 -30 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 40 0 0 {name=M10 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1860 40 0 0 {name=l37 lab=WDE_B}
C {lab_pin.sym} 1900 10 0 1 {name=l38 lab=P1}
C {lab_pin.sym} 1900 70 0 1 {name=l39 lab=BL}
C {lab_pin.sym} 1900 40 0 1 {name=l40 lab=VDDP}
T {BLB hold, data} 2260 -270 0 0 0.25 0.25 {}
T {as BL} 2260 -250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 -180 0 0 {name=M11 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2280 -180 0 0 {name=l41 lab=D}
C {lab_pin.sym} 2320 -210 0 1 {name=l42 lab=VDDP}
C {lab_pin.sym} 2320 -150 0 1 {name=l43 lab=P2}
C {lab_pin.sym} 2320 -180 0 1 {name=l44 lab=VDDP}
T {BLB hold, enable} 2260 -50 0 0 0.25 0.25 {}
T {as BL} 2260 -30 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 40 0 0 {name=M12 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2280 40 0 0 {name=l45 lab=WDE_B}
C {lab_pin.sym} 2320 10 0 1 {name=l46 lab=P2}
C {lab_pin.sym} 2320 70 0 1 {name=l47 lab=BLB}
C {lab_pin.sym} 2320 40 0 1 {name=l48 lab=VDDP}
