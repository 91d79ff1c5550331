v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {inverter L=0.5u: 4x minimum for low jitter, W for 52 fF a ring node with its wire} -300 -60 0 0 0.2 0.2 {}
T {base legs, always on: long L for low flicker and matching, Vov near 0.25 V} -300 390 0 0 0.2 0.2 {}
T {extra legs 0.55x base: fast/slow 1.64 at tt, 1.55 at ss_cold} 360 390 0 0 0.2 0.2 {}
T {switches at minimum L, off the bias lines} 360 -60 0 0 0.2 0.2 {}
T {hold devices: set the stopped ring's pattern while en is low, small against the node's 50 fF} 660 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -150 0 0 {name=M10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -180 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 680 -150 0 0 {name=l34 lab=set_b}
C {lab_pin.sym} 720 -120 0 0 {name=l35 lab=out}
C {lab_pin.sym} 720 -150 0 0 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 150 0 0 {name=M9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 120 0 0 {name=l37 lab=out}
C {lab_pin.sym} 680 150 0 0 {name=l38 lab=clr}
C {lab_pin.sym} 720 180 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 720 150 0 0 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=M6 l=1u w=7.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=vbp}
C {lab_pin.sym} 20 -270 0 0 {name=l3 lab=sp}
C {lab_pin.sym} 20 -300 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -300 0 0 {name=M7 l=1u w=4.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -330 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 280 -300 0 0 {name=l6 lab=vbp}
C {lab_pin.sym} 320 -270 0 0 {name=l7 lab=xp}
C {lab_pin.sym} 320 -300 0 0 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -150 0 0 {name=M8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -180 0 0 {name=l9 lab=xp}
C {lab_pin.sym} 280 -150 0 0 {name=l10 lab=fast_b}
C {lab_pin.sym} 320 -120 0 0 {name=l11 lab=sp}
C {lab_pin.sym} 320 -150 0 0 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=M1 l=0.5u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 0 {name=l13 lab=sp}
C {lab_pin.sym} -20 -100 0 0 {name=l14 lab=in}
C {lab_pin.sym} 20 -70 0 0 {name=l15 lab=out}
C {lab_pin.sym} 20 -100 0 0 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=M2 l=0.5u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l17 lab=out}
C {lab_pin.sym} -20 100 0 0 {name=l18 lab=in}
C {lab_pin.sym} 20 130 0 0 {name=l19 lab=sn}
C {lab_pin.sym} 20 100 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M3 l=2u w=3.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l21 lab=sn}
C {lab_pin.sym} -20 300 0 0 {name=l22 lab=vbn}
C {lab_pin.sym} 20 330 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 20 300 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 150 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 120 0 0 {name=l25 lab=sn}
C {lab_pin.sym} 280 150 0 0 {name=l26 lab=fast}
C {lab_pin.sym} 320 180 0 0 {name=l27 lab=xn}
C {lab_pin.sym} 320 150 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 300 0 0 {name=M4 l=2u w=2.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 270 0 0 {name=l29 lab=xn}
C {lab_pin.sym} 280 300 0 0 {name=l30 lab=vbn}
C {lab_pin.sym} 320 330 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 320 300 0 0 {name=l32 lab=vss}
C {ipin.sym} -300 -500 0 0 {name=p1 lab=in}
C {opin.sym} 500 -500 0 0 {name=p2 lab=out}
C {ipin.sym} -300 -470 0 0 {name=p3 lab=vbn}
C {ipin.sym} -300 -440 0 0 {name=p4 lab=vbp}
C {ipin.sym} -300 -410 0 0 {name=p5 lab=fast}
C {ipin.sym} -300 -380 0 0 {name=p6 lab=fast_b}
C {ipin.sym} -300 -350 0 0 {name=p9 lab=clr}
C {ipin.sym} -300 -320 0 0 {name=p10 lab=set_b}
C {iopin.sym} -300 -560 0 0 {name=p7 lab=vdd}
C {iopin.sym} -300 -530 0 0 {name=p8 lab=vss}
