v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {matched pair: two rows of 17 stages with a grounded shield between them in layout} 0 -200 0 0 0.2 0.2 {}
T {row-end dummies, one at each end of each row, tied off: fast legs off, input low, hold devices off} -500 120 0 0 0.2 0.2 {}
C {hoot_stage.sym} -400 0 0 0 {name=dummy1 spiceprefix=X}
C {lab_pin.sym} -480 0 0 0 {name=l1 lab=vss}
C {lab_pin.sym} -320 0 0 0 {name=l2 lab=dummy1_out}
C {lab_pin.sym} -480 -20 0 0 {name=l3 lab=vbn1}
C {lab_pin.sym} -480 20 0 0 {name=l4 lab=vbp1}
C {lab_pin.sym} -430 -60 0 0 {name=l5 lab=vss}
C {lab_pin.sym} -370 -60 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} -400 -60 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} -400 60 0 0 {name=l8 lab=vss}
C {hoot_ring.sym} 200 0 0 0 {name=ring1 spiceprefix=X}
C {lab_pin.sym} 120 -30 0 0 {name=l9 lab=vbn1}
C {lab_pin.sym} 120 -10 0 0 {name=l10 lab=vbp1}
C {lab_pin.sym} 120 10 0 0 {name=l11 lab=fast1}
C {lab_pin.sym} 120 30 0 0 {name=l12 lab=fast1_b}
C {lab_pin.sym} 280 0 0 0 {name=l13 lab=r1}
C {lab_pin.sym} 200 -80 0 0 {name=l14 lab=vdd}
C {lab_pin.sym} 200 80 0 0 {name=l15 lab=vss}
C {hoot_ring.sym} 600 0 0 0 {name=ring2 spiceprefix=X}
C {lab_pin.sym} 520 -30 0 0 {name=l16 lab=vbn2}
C {lab_pin.sym} 520 -10 0 0 {name=l17 lab=vbp2}
C {lab_pin.sym} 520 10 0 0 {name=l18 lab=fast2}
C {lab_pin.sym} 520 30 0 0 {name=l19 lab=fast2_b}
C {lab_pin.sym} 680 0 0 0 {name=l20 lab=r2}
C {lab_pin.sym} 600 -80 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 600 80 0 0 {name=l22 lab=vss}
C {hoot_stage.sym} 1000 0 0 0 {name=dummy2 spiceprefix=X}
C {lab_pin.sym} 920 0 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1080 0 0 0 {name=l24 lab=dummy2_out}
C {lab_pin.sym} 920 -20 0 0 {name=l25 lab=vbn2}
C {lab_pin.sym} 920 20 0 0 {name=l26 lab=vbp2}
C {lab_pin.sym} 970 -60 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 1030 -60 0 0 {name=l28 lab=vdd}
C {lab_pin.sym} 1000 -60 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 1000 60 0 0 {name=l30 lab=vss}
C {ipin.sym} -500 -400 0 0 {name=p1 lab=vbn1}
C {ipin.sym} -500 -370 0 0 {name=p2 lab=vbp1}
C {ipin.sym} -500 -340 0 0 {name=p3 lab=fast1}
C {ipin.sym} -500 -310 0 0 {name=p4 lab=fast1_b}
C {opin.sym} 1100 -400 0 0 {name=p5 lab=r1}
C {ipin.sym} -300 -400 0 0 {name=p6 lab=vbn2}
C {ipin.sym} -300 -370 0 0 {name=p7 lab=vbp2}
C {ipin.sym} -300 -340 0 0 {name=p8 lab=fast2}
C {ipin.sym} -300 -310 0 0 {name=p9 lab=fast2_b}
C {opin.sym} 1100 -370 0 0 {name=p10 lab=r2}
C {iopin.sym} -500 -460 0 0 {name=p11 lab=vdd}
C {iopin.sym} -500 -430 0 0 {name=p12 lab=vss}
C {lab_pin.sym} -320 -20 0 0 {name=l31 lab=vss}
C {lab_pin.sym} -320 20 0 0 {name=l32 lab=vdd}
C {lab_pin.sym} 1080 -20 0 0 {name=l33 lab=vss}
C {lab_pin.sym} 1080 20 0 0 {name=l34 lab=vdd}
C {lab_pin.sym} 280 -30 0 0 {name=l35 lab=hold1}
C {lab_pin.sym} 280 30 0 0 {name=l36 lab=hold1_b}
C {lab_pin.sym} 680 -30 0 0 {name=l37 lab=hold2}
C {lab_pin.sym} 680 30 0 0 {name=l38 lab=hold2_b}
C {ipin.sym} -500 -280 0 0 {name=p13 lab=hold1}
C {ipin.sym} -500 -250 0 0 {name=p14 lab=hold1_b}
C {ipin.sym} -300 -280 0 0 {name=p15 lab=hold2}
C {ipin.sym} -300 -250 0 0 {name=p16 lab=hold2_b}
C {hoot_stage.sym} -400 250 0 0 {name=dummy3 spiceprefix=X}
C {lab_pin.sym} -480 250 0 0 {name=l39 lab=vss}
C {lab_pin.sym} -320 250 0 0 {name=l40 lab=dummy3_out}
C {lab_pin.sym} -480 230 0 0 {name=l41 lab=vbn1}
C {lab_pin.sym} -480 270 0 0 {name=l42 lab=vbp1}
C {lab_pin.sym} -430 190 0 0 {name=l43 lab=vss}
C {lab_pin.sym} -370 190 0 0 {name=l44 lab=vdd}
C {lab_pin.sym} -400 190 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} -400 310 0 0 {name=l46 lab=vss}
C {lab_pin.sym} -320 230 0 0 {name=l47 lab=vss}
C {lab_pin.sym} -320 270 0 0 {name=l48 lab=vdd}
C {hoot_stage.sym} 1000 250 0 0 {name=dummy4 spiceprefix=X}
C {lab_pin.sym} 920 250 0 0 {name=l49 lab=vss}
C {lab_pin.sym} 1080 250 0 0 {name=l50 lab=dummy4_out}
C {lab_pin.sym} 920 230 0 0 {name=l51 lab=vbn2}
C {lab_pin.sym} 920 270 0 0 {name=l52 lab=vbp2}
C {lab_pin.sym} 970 190 0 0 {name=l53 lab=vss}
C {lab_pin.sym} 1030 190 0 0 {name=l54 lab=vdd}
C {lab_pin.sym} 1000 190 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 1000 310 0 0 {name=l56 lab=vss}
C {lab_pin.sym} 1080 230 0 0 {name=l57 lab=vss}
C {lab_pin.sym} 1080 270 0 0 {name=l58 lab=vdd}
