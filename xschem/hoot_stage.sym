v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=primitive
format="@spiceprefix@name @pinlist hoot_stage"
template="name=x1 spiceprefix=X"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 60 -40 60 40 {}
L 4 60 40 -60 40 {}
L 4 -60 40 -60 -40 {}
L 4 -20 -15 -20 15 {}
L 4 -20 -15 10 0 {}
L 4 -20 15 10 0 {}
L 4 -80 0 -20 0 {}
L 4 10 0 80 0 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 -30 -60 -30 -40 {}
L 4 30 -60 30 -40 {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
L 4 60 -20 80 -20 {}
L 4 60 20 80 20 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=in dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=out dir=out}
B 5 -82.5 -22.5 -77.5 -17.5 {name=vbn dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=vbp dir=in}
B 5 -32.5 -62.5 -27.5 -57.5 {name=fast dir=in}
B 5 27.5 -62.5 32.5 -57.5 {name=fast_b dir=in}
B 5 77.5 -22.5 82.5 -17.5 {name=clr dir=in}
B 5 77.5 17.5 82.5 22.5 {name=set_b dir=in}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdd dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
T {@name} -55 -75 0 0 0.2 0.2 {}
T {hoot_stage} -30 42 0 0 0.2 0.2 {}
T {vbn} -57 -32 0 0 0.15 0.15 {}
T {vbp} -57 22 0 0 0.15 0.15 {}
T {fast} -45 -38 0 0 0.12 0.12 {}
T {fast_b} 22 -38 0 0 0.12 0.12 {}
T {clr} 40 -26 0 0 0.12 0.12 {}
T {set_b} 34 14 0 0 0.12 0.12 {}
