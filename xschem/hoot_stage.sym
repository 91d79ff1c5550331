v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=primitive
format="@spiceprefix@name @pinlist hoot_stage"
template="name=x1 spiceprefix=X"
}
V {}
S {}
E {}
L 4 -20 -20 -20 20 {}
L 4 -20 -20 20 0 {}
L 4 -20 20 20 0 {}
L 4 -40 0 -20 0 {}
L 4 20 0 40 0 {}
L 4 -60 -40 -60 40 {}
L 4 -60 -40 60 -40 {}
L 4 60 -40 60 40 {}
L 4 -60 40 60 40 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 -30 -60 -30 -40 {}
L 4 30 -60 30 -40 {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
L 4 -40 0 -60 0 {}
L 4 40 0 60 0 {}
L 4 -80 0 -60 0 {}
L 4 60 0 80 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=in dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=out dir=out}
B 5 -82.5 -22.5 -77.5 -17.5 {name=vbn dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=vbp dir=in}
B 5 -32.5 -62.5 -27.5 -57.5 {name=fast dir=in}
B 5 27.5 -62.5 32.5 -57.5 {name=fast_b dir=in}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdd dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
T {@name} -55 -75 0 0 0.2 0.2 {}
T {hoot_stage} -25 42 0 0 0.2 0.2 {}
T {vbn} -55 -27 0 0 0.15 0.15 {}
T {vbp} -55 13 0 0 0.15 0.15 {}
T {fast} -45 -37 0 0 0.12 0.12 {}
T {fast_b} 20 -37 0 0 0.12 0.12 {}
