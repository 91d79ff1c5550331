v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=primitive
format="@spiceprefix@name @pinlist hoot_ring"
template="name=x1 spiceprefix=X"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 -80 -30 -60 -30 {}
L 4 -80 -10 -60 -10 {}
L 4 -80 10 -60 10 {}
L 4 -80 30 -60 30 {}
L 4 60 0 80 0 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=vbn dir=in}
B 5 -82.5 -12.5 -77.5 -7.5 {name=vbp dir=in}
B 5 -82.5 7.5 -77.5 12.5 {name=fast dir=in}
B 5 -82.5 27.5 -77.5 32.5 {name=fast_b dir=in}
B 5 77.5 -32.5 82.5 -27.5 {name=hold dir=in}
B 5 77.5 27.5 82.5 32.5 {name=hold_b dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=tap dir=out}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
T {@name} -55 -85 0 0 0.2 0.2 {}
T {hoot_ring} -30 40 0 0 0.2 0.2 {}
T {vbn} -55 -36 0 0 0.15 0.15 {}
T {vbp} -55 -16 0 0 0.15 0.15 {}
T {fast} -55 4 0 0 0.15 0.15 {}
T {fast_b} -55 24 0 0 0.15 0.15 {}
T {tap} 35 -6 0 0 0.15 0.15 {}
