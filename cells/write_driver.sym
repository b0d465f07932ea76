v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -50 60 -50 {}
L 4 -60 50 60 50 {}
L 4 -60 -50 -60 50 {}
L 4 60 -50 60 50 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=WDE dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=D dir=in}
B 5 77.5 -22.5 82.5 -17.5 {name=BL dir=inout}
B 5 77.5 17.5 82.5 22.5 {name=BLB dir=inout}
B 5 -2.5 -72.5 2.5 -67.5 {name=VDDP dir=inout}
B 5 -2.5 67.5 2.5 72.5 {name=VSS dir=inout}
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 60 -20 80 -20 {}
L 4 60 20 80 20 {}
L 4 0 -70 0 -50 {}
L 4 0 50 0 70 {}
T {@symname} -50 -5 0 0 0.2 0.2 {}
T {@name} -50 -45 0 0 0.2 0.2 {}
T {WDE} -55 -35 0 0 0.15 0.15 {}
T {D} -55 5 0 0 0.15 0.15 {}
T {BL} 37 -35 0 0 0.15 0.15 {}
T {BLB} 28 5 0 0 0.15 0.15 {}
T {VDDP} 3 -48 0 0 0.15 0.15 {}
T {VSS} 3 33 0 0 0.15 0.15 {}
