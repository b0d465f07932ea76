v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -150 60 -150 {}
L 4 -60 150 60 150 {}
L 4 -60 -150 -60 150 {}
L 4 60 -150 60 150 {}
B 5 -82.5 -122.5 -77.5 -117.5 {name=SAE dir=in}
B 5 -82.5 -82.5 -77.5 -77.5 {name=ISO_B dir=in}
B 5 -82.5 -42.5 -77.5 -37.5 {name=PCH_B dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=BL dir=inout}
B 5 -82.5 37.5 -77.5 42.5 {name=BLB dir=inout}
B 5 -82.5 117.5 -77.5 122.5 {name=QCLAMP dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=Q dir=out}
B 5 -2.5 -172.5 2.5 -167.5 {name=VDDP dir=inout}
B 5 -2.5 167.5 2.5 172.5 {name=VSS dir=inout}
L 4 -80 -120 -60 -120 {}
L 4 -80 -80 -60 -80 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 0 -60 0 {}
L 4 -80 40 -60 40 {}
L 4 -80 120 -60 120 {}
L 4 60 0 80 0 {}
L 4 0 -170 0 -150 {}
L 4 0 150 0 170 {}
T {@symname} -50 -25 0 0 0.2 0.2 {}
T {@name} -50 -145 0 0 0.2 0.2 {}
T {SAE} -55 -135 0 0 0.15 0.15 {}
T {ISO_B} -55 -95 0 0 0.15 0.15 {}
T {PCH_B} -55 -55 0 0 0.15 0.15 {}
T {BL} -55 -15 0 0 0.15 0.15 {}
T {BLB} -55 25 0 0 0.15 0.15 {}
T {QCLAMP} -55 105 0 0 0.15 0.15 {}
T {Q} 46 -15 0 0 0.15 0.15 {}
T {VDDP} 3 -148 0 0 0.15 0.15 {}
T {VSS} 3 133 0 0 0.15 0.15 {}
