v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=primitive
format="@spiceprefix@name @pinlist hoot_qnp"
template="name=x1 spiceprefix=X"
}
V {}
S {}
E {}
L 4 -40 -40 40 -40 {}
L 4 40 -40 40 40 {}
L 4 40 40 -40 40 {}
L 4 -40 40 -40 -40 {}
L 4 -60 -10 -40 -10 {}
L 4 -60 10 -40 10 {}
L 4 -60 30 -40 30 {}
L 4 40 0 60 0 {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
B 5 -62.5 -12.5 -57.5 -7.5 {name=r1 dir=in}
B 5 -62.5 7.5 -57.5 12.5 {name=tin_b dir=in}
B 5 -62.5 27.5 -57.5 32.5 {name=en dir=in}
B 5 57.5 -2.5 62.5 2.5 {name=tin2 dir=out}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdd dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
T {r1} -36 -16 0 0 0.15 0.15 {}
T {tin_b} -36 4 0 0 0.15 0.15 {}
T {en} -36 24 0 0 0.15 0.15 {}
T {tin2} 10 -6 0 0 0.15 0.15 {}
T {@name} -40 -60 0 0 0.2 0.2 {}
T {hoot_qnp} -40 45 0 0 0.2 0.2 {}
