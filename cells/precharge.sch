v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {precharge.sch  bitline precharge and equalize} -300 -320 0 0 0.4 0.4 {}
C {ipin.sym} -300 -240 0 0 {name=p1 lab=PCH_B}
C {iopin.sym} -300 -210 0 0 {name=p2 lab=BL}
C {iopin.sym} -300 -180 0 0 {name=p3 lab=BLB}
C {iopin.sym} -300 -150 0 0 {name=p4 lab=VDDP}
T {precharge BL} 160 -270 0 0 0.25 0.25 {}
T {1 um restores a fully discharged bitline with the sense amplifier (30 fF) in 0.2 ns at ss} 160 -250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -180 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -180 0 0 {name=l1 lab=PCH_B}
C {lab_pin.sym} 220 -210 0 1 {name=l2 lab=VDDP}
C {lab_pin.sym} 220 -150 0 1 {name=l3 lab=BL}
C {lab_pin.sym} 220 -180 0 1 {name=l4 lab=VDDP}
T {precharge BLB} 580 -270 0 0 0.25 0.25 {}
T {as BL} 580 -250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 -180 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 600 -180 0 0 {name=l5 lab=PCH_B}
C {lab_pin.sym} 640 -210 0 1 {name=l6 lab=VDDP}
C {lab_pin.sym} 640 -150 0 1 {name=l7 lab=BLB}
C {lab_pin.sym} 640 -180 0 1 {name=l8 lab=VDDP}
T {equalize} 1000 -270 0 0 0.25 0.25 {}
T {half the precharge width, it only removes what the two leave} 1000 -250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 -180 0 0 {name=M3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -180 0 0 {name=l9 lab=PCH_B}
C {lab_pin.sym} 1060 -210 0 1 {name=l10 lab=BL}
C {lab_pin.sym} 1060 -150 0 1 {name=l11 lab=BLB}
C {lab_pin.sym} 1060 -180 0 1 {name=l12 lab=VDDP}
