v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -160 80 -160 {}
L 4 -80 160 80 160 {}
L 4 -80 -160 -80 160 {}
L 4 80 -160 80 160 {}
B 5 -102.5 -132.5 -97.5 -127.5 {name=ACT dir=in}
B 5 -102.5 -92.5 -97.5 -87.5 {name=WER dir=in}
B 5 -102.5 -52.5 -97.5 -47.5 {name=EARLY dir=in}
B 5 -102.5 -12.5 -97.5 -7.5 {name=LATE dir=in}
B 5 -102.5 27.5 -97.5 32.5 {name=LAST dir=in}
B 5 -102.5 107.5 -97.5 112.5 {name=CLAMP dir=in}
B 5 97.5 -132.5 102.5 -127.5 {name=RSTB dir=out}
B 5 97.5 -92.5 102.5 -87.5 {name=WLE dir=out}
B 5 97.5 -52.5 102.5 -47.5 {name=PCH_B dir=out}
B 5 97.5 -12.5 102.5 -7.5 {name=ISO_B dir=out}
B 5 97.5 27.5 102.5 32.5 {name=SAE dir=out}
B 5 97.5 67.5 102.5 72.5 {name=WDE dir=out}
B 5 97.5 107.5 102.5 112.5 {name=START dir=out}
B 5 -102.5 67.5 -97.5 72.5 {name=RWL dir=in}
B 5 -2.5 -182.5 2.5 -177.5 {name=VDDP dir=inout}
B 5 -2.5 177.5 2.5 182.5 {name=VSS dir=inout}
L 4 -100 -130 -80 -130 {}
T {ACT} -75 -135 0 0 0.15 0.15 {}
L 4 -100 -90 -80 -90 {}
T {WER} -75 -95 0 0 0.15 0.15 {}
L 4 -100 -50 -80 -50 {}
T {EARLY} -75 -55 0 0 0.15 0.15 {}
L 4 -100 -10 -80 -10 {}
T {LATE} -75 -15 0 0 0.15 0.15 {}
L 4 -100 30 -80 30 {}
T {LAST} -75 25 0 0 0.15 0.15 {}
L 4 -100 110 -80 110 {}
T {CLAMP} -75 105 0 0 0.15 0.15 {}
L 4 -100 70 -80 70 {}
T {RWL} -75 65 0 0 0.15 0.15 {}
L 4 80 -130 100 -130 {}
T {RSTB} 75 -135 0 1 0.15 0.15 {}
L 4 80 -90 100 -90 {}
T {WLE} 75 -95 0 1 0.15 0.15 {}
L 4 80 -50 100 -50 {}
T {PCH_B} 75 -55 0 1 0.15 0.15 {}
L 4 80 -10 100 -10 {}
T {ISO_B} 75 -15 0 1 0.15 0.15 {}
L 4 80 30 100 30 {}
T {SAE} 75 25 0 1 0.15 0.15 {}
L 4 80 70 100 70 {}
T {WDE} 75 65 0 1 0.15 0.15 {}
L 4 80 110 100 110 {}
T {START} 75 105 0 1 0.15 0.15 {}
L 4 0 -180 0 -160 {}
T {VDDP} 3 -157 0 0 0.15 0.15 {}
L 4 0 160 0 180 {}
T {VSS} 3 145 0 0 0.15 0.15 {}
T {@symname} -50 130 0 0 0.2 0.2 {}
T {@name} -50 -195 0 0 0.2 0.2 {}
