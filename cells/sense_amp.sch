v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sense_amp.sch  isolated latch sense amplifier and output latch} -300 -320 0 0 0.4 0.4 {}
C {ipin.sym} -300 -240 0 0 {name=p1 lab=SAE}
C {ipin.sym} -300 -210 0 0 {name=p2 lab=ISO_B}
C {ipin.sym} -300 -180 0 0 {name=p3 lab=PCH_B}
C {iopin.sym} -300 -150 0 0 {name=p4 lab=BL}
C {iopin.sym} -300 -120 0 0 {name=p5 lab=BLB}
C {ipin.sym} -300 -90 0 0 {name=p6 lab=QCLAMP}
C {opin.sym} -300 -60 0 0 {name=p7 lab=Q}
C {iopin.sym} -300 -30 0 0 {name=p8 lab=VDDP}
C {iopin.sym} -300 0 0 0 {name=p9 lab=VSS}
T {isolation, BL} 160 -270 0 0 0.25 0.25 {}
T {wide so that SAT follows BL closely before SAE} 160 -250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -180 0 0 {name=M1 l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -180 0 0 {name=l1 lab=ISO_B}
C {lab_pin.sym} 220 -210 0 1 {name=l2 lab=BL}
C {lab_pin.sym} 220 -150 0 1 {name=l3 lab=SAT}
C {lab_pin.sym} 220 -180 0 1 {name=l4 lab=VDDP}
T {isolation, BLB} 160 -50 0 0 0.25 0.25 {}
T {as BL} 160 -30 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 40 0 0 {name=M2 l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 40 0 0 {name=l5 lab=ISO_B}
C {lab_pin.sym} 220 10 0 1 {name=l6 lab=BLB}
C {lab_pin.sym} 220 70 0 1 {name=l7 lab=SAF}
C {lab_pin.sym} 220 40 0 1 {name=l8 lab=VDDP}
T {precharge SAT} 580 -270 0 0 0.25 0.25 {}
T {the bitline precharge also reaches SAT through the isolation device} 580 -250 0 0 0.15 0.15 {}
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
T {equalize} 1000 -270 0 0 0.25 0.25 {}
T {as the precharge} 1000 -250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 -180 0 0 {name=M5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -180 0 0 {name=l17 lab=PCH_B}
C {lab_pin.sym} 1060 -210 0 1 {name=l18 lab=SAT}
C {lab_pin.sym} 1060 -150 0 1 {name=l19 lab=SAF}
C {lab_pin.sym} 1060 -180 0 1 {name=l20 lab=VDDP}
T {latch pull-down, SAT} 1000 -50 0 0 0.25 0.25 {}
T {1.2 um2 for the offset, 0.3 um so that length mismatch stays small} 1000 -30 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 40 0 0 {name=M6 l=0.3u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 40 0 0 {name=l21 lab=SAF}
C {lab_pin.sym} 1060 10 0 1 {name=l22 lab=SAT}
C {lab_pin.sym} 1060 70 0 1 {name=l23 lab=TAIL}
C {lab_pin.sym} 1060 40 0 1 {name=l24 lab=VSS}
T {latch pull-down, SAF} 1420 -270 0 0 0.25 0.25 {}
T {as SAT} 1420 -250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 -180 0 0 {name=M7 l=0.3u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1440 -180 0 0 {name=l25 lab=SAT}
C {lab_pin.sym} 1480 -210 0 1 {name=l26 lab=SAF}
C {lab_pin.sym} 1480 -150 0 1 {name=l27 lab=TAIL}
C {lab_pin.sym} 1480 -180 0 1 {name=l28 lab=VSS}
T {latch pull-up, SAT} 1420 -50 0 0 0.25 0.25 {}
T {its offset is divided by the gain of the nMOS pair} 1420 -30 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 40 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1440 40 0 0 {name=l29 lab=SAF}
C {lab_pin.sym} 1480 10 0 1 {name=l30 lab=VDDP}
C {lab_pin.sym} 1480 70 0 1 {name=l31 lab=SAT}
C {lab_pin.sym} 1480 40 0 1 {name=l32 lab=VDDP}
T {latch pull-up, SAF} 1840 -270 0 0 0.25 0.25 {}
T {as SAT} 1840 -250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 -180 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1860 -180 0 0 {name=l33 lab=SAT}
C {lab_pin.sym} 1900 -210 0 1 {name=l34 lab=VDDP}
C {lab_pin.sym} 1900 -150 0 1 {name=l35 lab=SAF}
C {lab_pin.sym} 1900 -180 0 1 {name=l36 lab=VDDP}
T {tail} 1840 -50 0 0 0.25 0.25 {}
T {driven by the global SAE line, 3 um keeps its load small} 1840 -30 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 40 0 0 {name=M10 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1860 40 0 0 {name=l37 lab=SAE}
C {lab_pin.sym} 1900 10 0 1 {name=l38 lab=TAIL}
C {lab_pin.sym} 1900 70 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 1900 40 0 1 {name=l40 lab=VSS}
T {SAE complement} 2260 -270 0 0 0.25 0.25 {}
T {only its falling edge is timed} 2260 -250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 -180 0 0 {name=M11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2280 -180 0 0 {name=l41 lab=SAE}
C {lab_pin.sym} 2320 -210 0 1 {name=l42 lab=VDDP}
C {lab_pin.sym} 2320 -150 0 1 {name=l43 lab=SAE_B}
C {lab_pin.sym} 2320 -180 0 1 {name=l44 lab=VDDP}
T {SAE complement} 2260 -50 0 0 0.25 0.25 {}
T {falls before the latch has resolved} 2260 -30 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 40 0 0 {name=M12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2280 40 0 0 {name=l45 lab=SAE}
C {lab_pin.sym} 2320 10 0 1 {name=l46 lab=SAE_B}
C {lab_pin.sym} 2320 70 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 2320 40 0 1 {name=l48 lab=VSS}
T {output enable} 2680 -270 0 0 0.25 0.25 {}
T {keeps SET near VDDP while either side draws} 2680 -250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2720 -180 0 0 {name=M13 l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2700 -180 0 0 {name=l49 lab=SAE_B}
C {lab_pin.sym} 2740 -210 0 1 {name=l50 lab=VDDP}
C {lab_pin.sym} 2740 -150 0 1 {name=l51 lab=SET}
C {lab_pin.sym} 2740 -180 0 1 {name=l52 lab=VDDP}
T {read 0} 2680 -50 0 0 0.25 0.25 {}
T {SAT low raises QB; pMOS, so the winner's dip stays below its threshold} 2680 -30 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2720 40 0 0 {name=M14 l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2700 40 0 0 {name=l53 lab=SAT}
C {lab_pin.sym} 2740 10 0 1 {name=l54 lab=SET}
C {lab_pin.sym} 2740 70 0 1 {name=l55 lab=QB}
C {lab_pin.sym} 2740 40 0 1 {name=l56 lab=VDDP}
T {read 1} 3100 -270 0 0 0.25 0.25 {}
T {mirror of the read 0 device, so SAT and SAF carry equal loads} 3100 -250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3140 -180 0 0 {name=M15 l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3120 -180 0 0 {name=l57 lab=SAF}
C {lab_pin.sym} 3160 -210 0 1 {name=l58 lab=SET}
C {lab_pin.sym} 3160 -150 0 1 {name=l59 lab=P1}
C {lab_pin.sym} 3160 -180 0 1 {name=l60 lab=VDDP}
T {P1 reset} 3100 -50 0 0 0.25 0.25 {}
T {clears P1 between reads} 3100 -30 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3140 40 0 0 {name=M16 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3120 40 0 0 {name=l61 lab=SAE_B}
C {lab_pin.sym} 3160 10 0 1 {name=l62 lab=P1}
C {lab_pin.sym} 3160 70 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 3160 40 0 1 {name=l64 lab=VSS}
T {read 1, QB low} 3520 -270 0 0 0.25 0.25 {}
T {overdrives the keeper} 3520 -250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3560 -180 0 0 {name=M17 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3540 -180 0 0 {name=l65 lab=P1}
C {lab_pin.sym} 3580 -210 0 1 {name=l66 lab=QB}
C {lab_pin.sym} 3580 -150 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 3580 -180 0 1 {name=l68 lab=VSS}
T {keeper, QB} 3520 -50 0 0 0.25 0.25 {}
T {minimum, overdriven by both sides} 3520 -30 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3560 40 0 0 {name=M18 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3540 40 0 0 {name=l69 lab=Q}
C {lab_pin.sym} 3580 10 0 1 {name=l70 lab=VDDP}
C {lab_pin.sym} 3580 70 0 1 {name=l71 lab=QB}
C {lab_pin.sym} 3580 40 0 1 {name=l72 lab=VDDP}
T {keeper, QB} 3940 -270 0 0 0.25 0.25 {}
T {minimum, overdriven by both sides} 3940 -250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3980 -180 0 0 {name=M19 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3960 -180 0 0 {name=l73 lab=Q}
C {lab_pin.sym} 4000 -210 0 1 {name=l74 lab=QB}
C {lab_pin.sym} 4000 -150 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 4000 -180 0 1 {name=l76 lab=VSS}
T {Q driver} 3940 -50 0 0 0.25 0.25 {}
T {a flip-flop input and 10 fF of wire} 3940 -30 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3980 40 0 0 {name=M20 l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3960 40 0 0 {name=l77 lab=QB}
C {lab_pin.sym} 4000 10 0 1 {name=l78 lab=VDDP}
C {lab_pin.sym} 4000 70 0 1 {name=l79 lab=Q}
C {lab_pin.sym} 4000 40 0 1 {name=l80 lab=VDDP}
T {Q driver} 4360 -270 0 0 0.25 0.25 {}
T {as the pull-up} 4360 -250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4400 -180 0 0 {name=M21 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4380 -180 0 0 {name=l81 lab=QB}
C {lab_pin.sym} 4420 -210 0 1 {name=l82 lab=Q}
C {lab_pin.sym} 4420 -150 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 4420 -180 0 1 {name=l84 lab=VSS}
T {Q clamp} 4360 -50 0 0 0.25 0.25 {}
T {wins over the driver, so the keeper resets QB as well} 4360 -30 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4400 40 0 0 {name=M22 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4380 40 0 0 {name=l85 lab=QCLAMP}
C {lab_pin.sym} 4420 10 0 1 {name=l86 lab=Q}
C {lab_pin.sym} 4420 70 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 4420 40 0 1 {name=l88 lab=VSS}
