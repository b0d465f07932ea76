v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -180 60 -180 {}
L 4 -60 180 60 180 {}
L 4 -60 -180 -60 180 {}
L 4 60 -180 60 180 {}
B 5 -82.5 -162.5 -77.5 -157.5 {name=M0 dir=in}
B 5 -82.5 -142.5 -77.5 -137.5 {name=X1 dir=in}
B 5 -82.5 -122.5 -77.5 -117.5 {name=X1B dir=in}
B 5 -82.5 -102.5 -77.5 -97.5 {name=Y1 dir=in}
B 5 -82.5 -82.5 -77.5 -77.5 {name=Y1B dir=in}
B 5 -82.5 -62.5 -77.5 -57.5 {name=X2 dir=in}
B 5 -82.5 -42.5 -77.5 -37.5 {name=X2B dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=Y2 dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=Y2B dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=X3 dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=X3B dir=in}
B 5 -82.5 57.5 -77.5 62.5 {name=Y3 dir=in}
B 5 -82.5 77.5 -77.5 82.5 {name=Y3B dir=in}
B 5 -82.5 117.5 -77.5 122.5 {name=WLE dir=in}
B 5 -82.5 137.5 -77.5 142.5 {name=CLAMP dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=WL dir=out}
B 5 -2.5 -202.5 2.5 -197.5 {name=VDDP dir=inout}
B 5 -2.5 197.5 2.5 202.5 {name=VSS dir=inout}
L 4 -80 -160 -60 -160 {}
L 4 -80 -140 -60 -140 {}
L 4 -80 -120 -60 -120 {}
L 4 -80 -100 -60 -100 {}
L 4 -80 -80 -60 -80 {}
L 4 -80 -60 -60 -60 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 0 -60 0 {}
L 4 -80 20 -60 20 {}
L 4 -80 40 -60 40 {}
L 4 -80 60 -60 60 {}
L 4 -80 80 -60 80 {}
L 4 -80 120 -60 120 {}
L 4 -80 140 -60 140 {}
L 4 60 0 80 0 {}
L 4 0 -200 0 -180 {}
L 4 0 180 0 200 {}
T {@symname} -40 -5 0 0 0.2 0.2 {}
T {@name} -40 -175 0 0 0.2 0.2 {}
T {M0} -55 -165 0 0 0.15 0.15 {}
T {X1} -55 -145 0 0 0.15 0.15 {}
T {X1B} -55 -125 0 0 0.15 0.15 {}
T {Y1} -55 -105 0 0 0.15 0.15 {}
T {Y1B} -55 -85 0 0 0.15 0.15 {}
T {X2} -55 -65 0 0 0.15 0.15 {}
T {X2B} -55 -45 0 0 0.15 0.15 {}
T {Y2} -55 -25 0 0 0.15 0.15 {}
T {Y2B} -55 -5 0 0 0.15 0.15 {}
T {X3} -55 15 0 0 0.15 0.15 {}
T {X3B} -55 35 0 0 0.15 0.15 {}
T {Y3} -55 55 0 0 0.15 0.15 {}
T {Y3B} -55 75 0 0 0.15 0.15 {}
T {WLE} -55 115 0 0 0.15 0.15 {}
T {CLAMP} -55 135 0 0 0.15 0.15 {}
T {WL} 40 -5 0 0 0.15 0.15 {}
