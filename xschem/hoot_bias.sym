v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=primitive
format="@spiceprefix@name @pinlist hoot_bias"
template="name=x1 spiceprefix=X"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 -80 0 -60 0 {}
L 4 -80 30 -60 30 {}
L 4 60 -30 80 -30 {}
L 4 60 -10 80 -10 {}
L 4 60 10 80 10 {}
L 4 60 30 80 30 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=iref dir=inout}
B 5 -82.5 27.5 -77.5 32.5 {name=en dir=in}
B 5 77.5 -32.5 82.5 -27.5 {name=vbn1 dir=out}
B 5 77.5 -12.5 82.5 -7.5 {name=vbp1 dir=out}
B 5 77.5 7.5 82.5 12.5 {name=vbn2 dir=out}
B 5 77.5 27.5 82.5 32.5 {name=vbp2 dir=out}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
T {@name} -55 -85 0 0 0.2 0.2 {}
T {hoot_bias} -30 -10 0 0 0.2 0.2 {}
T {iref} -55 -6 0 0 0.15 0.15 {}
T {en} -55 24 0 0 0.15 0.15 {}
T {vbn1} 30 -36 0 0 0.15 0.15 {}
T {vbp1} 30 -16 0 0 0.15 0.15 {}
T {vbn2} 30 4 0 0 0.15 0.15 {}
T {vbp2} 30 24 0 0 0.15 0.15 {}
