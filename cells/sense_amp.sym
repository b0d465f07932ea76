v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -110 60 -110 {}
L 4 -60 110 60 110 {}
L 4 -60 -110 -60 110 {}
L 4 60 -110 60 110 {}
B 5 -82.5 -82.5 -77.5 -77.5 {name=SAE dir=in}
B 5 -82.5 -42.5 -77.5 -37.5 {name=ISO_B dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=PCH_B dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=BL dir=inout}
B 5 -82.5 77.5 -77.5 82.5 {name=BLB dir=inout}
B 5 77.5 -22.5 82.5 -17.5 {name=SAT dir=out}
B 5 77.5 17.5 82.5 22.5 {name=SAF dir=out}
B 5 -2.5 -132.5 2.5 -127.5 {name=VDDP dir=inout}
B 5 -2.5 127.5 2.5 132.5 {name=VSS dir=inout}
L 4 -80 -80 -60 -80 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 0 -60 0 {}
L 4 -80 40 -60 40 {}
L 4 -80 80 -60 80 {}
L 4 60 -20 80 -20 {}
L 4 60 20 80 20 {}
L 4 0 -130 0 -110 {}
L 4 0 110 0 130 {}
T {@symname} -50 -5 0 0 0.2 0.2 {}
T {@name} -50 -105 0 0 0.2 0.2 {}
T {SAE} -55 -95 0 0 0.15 0.15 {}
T {ISO_B} -55 -55 0 0 0.15 0.15 {}
T {PCH_B} -55 -15 0 0 0.15 0.15 {}
T {BL} -55 25 0 0 0.15 0.15 {}
T {BLB} -55 65 0 0 0.15 0.15 {}
T {SAT} 28 -35 0 0 0.15 0.15 {}
T {SAF} 28 5 0 0 0.15 0.15 {}
T {VDDP} 3 -108 0 0 0.15 0.15 {}
T {VSS} 3 93 0 0 0.15 0.15 {}
