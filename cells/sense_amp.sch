v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sense_amp.sch  isolated latch sense amplifier} -300 -320 0 0 0.4 0.4 {}
C {ipin.sym} -300 -240 0 0 {name=p1 lab=SAE}
C {ipin.sym} -300 -210 0 0 {name=p2 lab=ISO_B}
C {ipin.sym} -300 -180 0 0 {name=p3 lab=PCH_B}
C {iopin.sym} -300 -150 0 0 {name=p4 lab=BL}
C {iopin.sym} -300 -120 0 0 {name=p5 lab=BLB}
C {opin.sym} -300 -90 0 0 {name=p6 lab=SAT}
C {opin.sym} -300 -60 0 0 {name=p7 lab=SAF}
C {iopin.sym} -300 -30 0 0 {name=p8 lab=VDDP}
C {iopin.sym} -300 0 0 0 {name=p9 lab=VSS}
T {isolation, BL} 160 -270 0 0 0.25 0.25 {}
T {passes the split to the latch in a few tens of ps, wider only adds kickback} 160 -250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -180 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -180 0 0 {name=l1 lab=ISO_B}
C {lab_pin.sym} 220 -210 0 1 {name=l2 lab=BL}
C {lab_pin.sym} 220 -150 0 1 {name=l3 lab=SAT}
C {lab_pin.sym} 220 -180 0 1 {name=l4 lab=VDDP}
T {isolation, BLB} 160 -50 0 0 0.25 0.25 {}
T {as BL} 160 -30 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 40 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 40 0 0 {name=l5 lab=ISO_B}
C {lab_pin.sym} 220 10 0 1 {name=l6 lab=BLB}
C {lab_pin.sym} 220 70 0 1 {name=l7 lab=SAF}
C {lab_pin.sym} 220 40 0 1 {name=l8 lab=VDDP}
T {precharge SAT} 580 -270 0 0 0.25 0.25 {}
T {small, the bitline precharge also reaches SAT through the isolation device} 580 -250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 -180 0 0 {name=M3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 600 -180 0 0 {name=l9 lab=PCH_B}
C {lab_pin.sym} 640 -210 0 1 {name=l10 lab=VDDP}
C {lab_pin.sym} 640 -150 0 1 {name=l11 lab=SAT}
C {lab_pin.sym} 640 -180 0 1 {name=l12 lab=VDDP}
T {precharge SAF} 580 -50 0 0 0.25 0.25 {}
T {as SAT} 580 -30 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 40 0 0 {name=M4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 600 40 0 0 {name=l13 lab=PCH_B}
C {lab_pin.sym} 640 10 0 1 {name=l14 lab=VDDP}
C {lab_pin.sym} 640 70 0 1 {name=l15 lab=SAF}
C {lab_pin.sym} 640 40 0 1 {name=l16 lab=VDDP}
T {equalize} 580 170 0 0 0.25 0.25 {}
T {as the precharge} 580 190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 260 0 0 {name=M5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 600 260 0 0 {name=l17 lab=PCH_B}
C {lab_pin.sym} 640 230 0 1 {name=l18 lab=SAT}
C {lab_pin.sym} 640 290 0 1 {name=l19 lab=SAF}
C {lab_pin.sym} 640 260 0 1 {name=l20 lab=VDDP}
T {latch pull-up, SAT} 1000 -270 0 0 0.25 0.25 {}
T {minimum length for a fast restore, its offset is divided by the gain of the nMOS pair (about 4)} 1000 -250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 -180 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -180 0 0 {name=l21 lab=SAF}
C {lab_pin.sym} 1060 -210 0 1 {name=l22 lab=VDDP}
C {lab_pin.sym} 1060 -150 0 1 {name=l23 lab=SAT}
C {lab_pin.sym} 1060 -180 0 1 {name=l24 lab=VDDP}
T {latch pull-up, SAF} 1420 -270 0 0 0.25 0.25 {}
T {as SAT} 1420 -250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 -180 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1440 -180 0 0 {name=l25 lab=SAT}
C {lab_pin.sym} 1480 -210 0 1 {name=l26 lab=VDDP}
C {lab_pin.sym} 1480 -150 0 1 {name=l27 lab=SAF}
C {lab_pin.sym} 1480 -180 0 1 {name=l28 lab=VDDP}
T {latch pull-down, SAT} 1000 -50 0 0 0.25 0.25 {}
T {3/0.4 um gives an offset sigma of 5.2 mV at tt, length mismatch at 0.13 um alone would give 6.5 mV} 1000 -30 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 40 0 0 {name=M8 l=0.4u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 40 0 0 {name=l29 lab=SAF}
C {lab_pin.sym} 1060 10 0 1 {name=l30 lab=SAT}
C {lab_pin.sym} 1060 70 0 1 {name=l31 lab=TAIL}
C {lab_pin.sym} 1060 40 0 1 {name=l32 lab=VSS}
T {latch pull-down, SAF} 1420 -50 0 0 0.25 0.25 {}
T {as SAT} 1420 -30 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 40 0 0 {name=M9 l=0.4u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1440 40 0 0 {name=l33 lab=SAT}
C {lab_pin.sym} 1480 10 0 1 {name=l34 lab=SAF}
C {lab_pin.sym} 1480 70 0 1 {name=l35 lab=TAIL}
C {lab_pin.sym} 1480 40 0 1 {name=l36 lab=VSS}
T {tail} 1000 170 0 0 0.25 0.25 {}
T {resolves 100 mV in 75 ps at ss} 1000 190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 260 0 0 {name=M10 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 260 0 0 {name=l37 lab=SAE}
C {lab_pin.sym} 1060 230 0 1 {name=l38 lab=TAIL}
C {lab_pin.sym} 1060 290 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 1060 260 0 1 {name=l40 lab=VSS}
