v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bitcell.sch  6T storage cell from two cross-coupled halves} -300 -320 0 0 0.4 0.4 {}
C {iopin.sym} -300 -240 0 0 {name=p1 lab=WL}
C {iopin.sym} -300 -210 0 0 {name=p2 lab=BL}
C {iopin.sym} -300 -180 0 0 {name=p3 lab=BLB}
C {iopin.sym} -300 -150 0 0 {name=p4 lab=VDD}
C {iopin.sym} -300 -120 0 0 {name=p5 lab=VSS}
T {true side, Q onto BL} -60 -170 0 0 0.2 0.2 {}
C {bitcell_half.sym} 0 -80 0 0 {name=xtrue}
C {lab_pin.sym} -80 -100 0 0 {name=l1 lab=QB}
C {lab_pin.sym} 80 -100 0 1 {name=l2 lab=Q}
C {lab_pin.sym} -80 -60 0 0 {name=l3 lab=WL}
C {lab_pin.sym} 80 -60 0 1 {name=l4 lab=BL}
C {lab_pin.sym} 0 -140 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 0 -20 0 1 {name=l6 lab=VSS}
T {complement side, QB onto BLB} -60 60 0 0 0.2 0.2 {}
C {bitcell_half.sym} 0 150 0 0 {name=xcomp}
C {lab_pin.sym} -80 130 0 0 {name=l7 lab=Q}
C {lab_pin.sym} 80 130 0 1 {name=l8 lab=QB}
C {lab_pin.sym} -80 170 0 0 {name=l9 lab=WL}
C {lab_pin.sym} 80 170 0 1 {name=l10 lab=BLB}
C {lab_pin.sym} 0 90 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 0 210 0 1 {name=l12 lab=VSS}
