v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=primitive
format="@spiceprefix@name @pinlist hoot_rings"
template="name=x1 spiceprefix=X"
}
V {}
S {}
E {}
L 4 -80 -120 80 -120 {}
L 4 80 -120 80 120 {}
L 4 80 120 -80 120 {}
L 4 -80 120 -80 -120 {}
L 4 -100 -100 -80 -100 {}
L 4 -100 -80 -80 -80 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -40 -80 -40 {}
L 4 80 -70 100 -70 {}
L 4 -100 40 -80 40 {}
L 4 -100 60 -80 60 {}
L 4 -100 80 -80 80 {}
L 4 -100 100 -80 100 {}
L 4 80 70 100 70 {}
L 4 0 -140 0 -120 {}
L 4 0 120 0 140 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=vbn1 dir=in}
B 5 -102.5 -82.5 -97.5 -77.5 {name=vbp1 dir=in}
B 5 -102.5 -62.5 -97.5 -57.5 {name=fast1 dir=in}
B 5 -102.5 -42.5 -97.5 -37.5 {name=fast1_b dir=in}
B 5 97.5 -42.5 102.5 -37.5 {name=hold1 dir=in}
B 5 97.5 -22.5 102.5 -17.5 {name=hold1_b dir=in}
B 5 97.5 -72.5 102.5 -67.5 {name=r1 dir=out}
B 5 -102.5 37.5 -97.5 42.5 {name=vbn2 dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=vbp2 dir=in}
B 5 -102.5 77.5 -97.5 82.5 {name=fast2 dir=in}
B 5 -102.5 97.5 -97.5 102.5 {name=fast2_b dir=in}
B 5 97.5 17.5 102.5 22.5 {name=hold2 dir=in}
B 5 97.5 37.5 102.5 42.5 {name=hold2_b dir=in}
B 5 97.5 67.5 102.5 72.5 {name=r2 dir=out}
B 5 -2.5 -142.5 2.5 -137.5 {name=vdd dir=inout}
B 5 -2.5 137.5 2.5 142.5 {name=vss dir=inout}
T {@name} -75 -145 0 0 0.2 0.2 {}
T {hoot_rings} -35 -10 0 0 0.2 0.2 {}
T {vbn1} -75 -106 0 0 0.15 0.15 {}
T {vbp1} -75 -86 0 0 0.15 0.15 {}
T {fast1} -75 -66 0 0 0.15 0.15 {}
T {fast1_b} -75 -46 0 0 0.15 0.15 {}
T {r1} 55 -76 0 0 0.15 0.15 {}
T {vbn2} -75 34 0 0 0.15 0.15 {}
T {vbp2} -75 54 0 0 0.15 0.15 {}
T {fast2} -75 74 0 0 0.15 0.15 {}
T {fast2_b} -75 94 0 0 0.15 0.15 {}
T {r2} 55 64 0 0 0.15 0.15 {}
