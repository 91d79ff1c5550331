v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=primitive
format="@spiceprefix@name @pinlist hoot_buf"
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
L 4 0 -30 0 -10 {}
L 4 0 10 0 30 {}
B 5 -42.5 -2.5 -37.5 2.5 {name=in dir=in}
B 5 37.5 -2.5 42.5 2.5 {name=out dir=out}
B 5 -2.5 -32.5 2.5 -27.5 {name=vdd dir=inout}
B 5 -2.5 27.5 2.5 32.5 {name=vss dir=inout}
T {@name} -20 -40 0 0 0.2 0.2 {}
T {hoot_buf} -20 30 0 0 0.2 0.2 {}
