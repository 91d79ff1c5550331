v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=primitive
format="@spiceprefix@name @pinlist hoot_drive"
template="name=x1 spiceprefix=X"
}
V {}
S {}
E {}
L 4 -40 -40 40 -40 {}
L 4 40 -40 40 60 {}
L 4 40 60 -40 60 {}
L 4 -40 60 -40 -40 {}
L 4 -60 -20 -40 -20 {}
L 4 -60 0 -40 0 {}
L 4 -60 20 -40 20 {}
L 4 40 -10 60 -10 {}
L 4 40 10 60 10 {}
L 4 0 -60 0 -40 {}
L 4 0 60 0 80 {}
L 4 -60 40 -40 40 {}
L 4 40 30 60 30 {}
L 4 40 50 60 50 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=in dir=in}
B 5 -62.5 -2.5 -57.5 2.5 {name=force dir=in}
B 5 -62.5 17.5 -57.5 22.5 {name=test dir=in}
B 5 -62.5 37.5 -57.5 42.5 {name=en dir=in}
B 5 57.5 -12.5 62.5 -7.5 {name=fast dir=out}
B 5 57.5 7.5 62.5 12.5 {name=fast_b dir=out}
B 5 57.5 27.5 62.5 32.5 {name=hold dir=out}
B 5 57.5 47.5 62.5 52.5 {name=hold_b dir=out}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
T {in} -36 -26 0 0 0.15 0.15 {}
T {force} -36 -6 0 0 0.15 0.15 {}
T {test} -36 14 0 0 0.15 0.15 {}
T {fast} 6 -16 0 0 0.15 0.15 {}
T {fast_b} 6 4 0 0 0.15 0.15 {}
T {@name} -40 -60 0 0 0.2 0.2 {}
T {hoot_drive} -40 65 0 0 0.2 0.2 {}
T {en} -36 34 0 0 0.15 0.15 {}
T {hold} 6 24 0 0 0.15 0.15 {}
T {hold_b} 6 44 0 0 0.15 0.15 {}
