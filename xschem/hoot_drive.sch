v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {test inverter, static, near minimum} -60 -140 0 0 0.2 0.2 {}
T {AOI22, W=1.2u/0.6u: two in series, drives three small gates} 240 -140 0 0 0.2 0.2 {}
T {sel inverter 0.6u/0.3u: matched by the pass gate} 1140 -140 0 0 0.2 0.2 {}
T {pre-drivers 1.2u/0.6u: fanout of about 3 into the line drivers} 1440 -140 0 0 0.2 0.2 {}
T {line drivers 4u/2u: 17 switch gates and 20 fF wire in under 300 ps} 1740 -140 0 0 0.2 0.2 {}
T {always-on pass gate 0.6u/0.3u: same delay as the sel inverter, so fast and fast_b cross together} 1140 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=test}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=test_b}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l5 lab=test_b}
C {lab_pin.sym} -20 100 0 0 {name=l6 lab=test}
C {lab_pin.sym} 20 130 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 100 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=M3 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 280 0 0 0 {name=l10 lab=test}
C {lab_pin.sym} 320 30 0 0 {name=l11 lab=up}
C {lab_pin.sym} 320 0 0 0 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 0 0 0 {name=M4 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 480 0 0 0 {name=l14 lab=force}
C {lab_pin.sym} 520 30 0 0 {name=l15 lab=up}
C {lab_pin.sym} 520 0 0 0 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 100 0 0 {name=M5 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 70 0 0 {name=l17 lab=up}
C {lab_pin.sym} 280 100 0 0 {name=l18 lab=test_b}
C {lab_pin.sym} 320 130 0 0 {name=l19 lab=sel_b}
C {lab_pin.sym} 320 100 0 0 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 100 0 0 {name=M6 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 70 0 0 {name=l21 lab=up}
C {lab_pin.sym} 480 100 0 0 {name=l22 lab=in}
C {lab_pin.sym} 520 130 0 0 {name=l23 lab=sel_b}
C {lab_pin.sym} 520 100 0 0 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=M7 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 170 0 0 {name=l25 lab=sel_b}
C {lab_pin.sym} 280 200 0 0 {name=l26 lab=test}
C {lab_pin.sym} 320 230 0 0 {name=l27 lab=low_force}
C {lab_pin.sym} 320 200 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 300 0 0 {name=M8 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 270 0 0 {name=l29 lab=low_force}
C {lab_pin.sym} 280 300 0 0 {name=l30 lab=force}
C {lab_pin.sym} 320 330 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 320 300 0 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 200 0 0 {name=M9 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 170 0 0 {name=l33 lab=sel_b}
C {lab_pin.sym} 480 200 0 0 {name=l34 lab=test_b}
C {lab_pin.sym} 520 230 0 0 {name=l35 lab=low_in}
C {lab_pin.sym} 520 200 0 0 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 300 0 0 {name=M10 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 270 0 0 {name=l37 lab=low_in}
C {lab_pin.sym} 480 300 0 0 {name=l38 lab=in}
C {lab_pin.sym} 520 330 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 520 300 0 0 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=M11 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 1180 0 0 0 {name=l42 lab=sel_b}
C {lab_pin.sym} 1220 30 0 0 {name=l43 lab=sel}
C {lab_pin.sym} 1220 0 0 0 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 100 0 0 {name=M12 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 70 0 0 {name=l45 lab=sel}
C {lab_pin.sym} 1180 100 0 0 {name=l46 lab=sel_b}
C {lab_pin.sym} 1220 130 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 1220 100 0 0 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=M13 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 1480 0 0 0 {name=l50 lab=sel}
C {lab_pin.sym} 1520 30 0 0 {name=l51 lab=drive_b}
C {lab_pin.sym} 1520 0 0 0 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 100 0 0 {name=M14 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 70 0 0 {name=l53 lab=drive_b}
C {lab_pin.sym} 1480 100 0 0 {name=l54 lab=sel}
C {lab_pin.sym} 1520 130 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 1520 100 0 0 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=M15 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 1780 0 0 0 {name=l58 lab=drive_b}
C {lab_pin.sym} 1820 30 0 0 {name=l59 lab=fast_b}
C {lab_pin.sym} 1820 0 0 0 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 100 0 0 {name=M16 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 70 0 0 {name=l61 lab=fast_b}
C {lab_pin.sym} 1780 100 0 0 {name=l62 lab=drive_b}
C {lab_pin.sym} 1820 130 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 1820 100 0 0 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 400 0 0 {name=M17 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 0 {name=l65 lab=sel_b}
C {lab_pin.sym} 1180 400 0 0 {name=l66 lab=vss}
C {lab_pin.sym} 1220 430 0 0 {name=l67 lab=pass_b}
C {lab_pin.sym} 1220 400 0 0 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 500 0 0 {name=M18 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 470 0 0 {name=l69 lab=pass_b}
C {lab_pin.sym} 1180 500 0 0 {name=l70 lab=vdd}
C {lab_pin.sym} 1220 530 0 0 {name=l71 lab=sel_b}
C {lab_pin.sym} 1220 500 0 0 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 400 0 0 {name=M19 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 370 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} 1480 400 0 0 {name=l74 lab=pass_b}
C {lab_pin.sym} 1520 430 0 0 {name=l75 lab=drive}
C {lab_pin.sym} 1520 400 0 0 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 500 0 0 {name=M20 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 470 0 0 {name=l77 lab=drive}
C {lab_pin.sym} 1480 500 0 0 {name=l78 lab=pass_b}
C {lab_pin.sym} 1520 530 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 1520 500 0 0 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 400 0 0 {name=M21 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 370 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} 1780 400 0 0 {name=l82 lab=drive}
C {lab_pin.sym} 1820 430 0 0 {name=l83 lab=fast}
C {lab_pin.sym} 1820 400 0 0 {name=l84 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 500 0 0 {name=M22 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 470 0 0 {name=l85 lab=fast}
C {lab_pin.sym} 1780 500 0 0 {name=l86 lab=drive}
C {lab_pin.sym} 1820 530 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 1820 500 0 0 {name=l88 lab=vss}
C {ipin.sym} -200 -300 0 0 {name=p1 lab=in}
C {ipin.sym} -200 -270 0 0 {name=p2 lab=force}
C {ipin.sym} -200 -240 0 0 {name=p3 lab=test}
C {opin.sym} 2100 -300 0 0 {name=p4 lab=fast}
C {opin.sym} 2100 -270 0 0 {name=p5 lab=fast_b}
C {iopin.sym} -200 -210 0 0 {name=p6 lab=vdd}
C {iopin.sym} -200 -180 0 0 {name=p7 lab=vss}
T {hold lines, near minimum: static while the ring runs, nine small gates each} 2400 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -300 0 0 {name=M23 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -330 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} 2380 -300 0 0 {name=l90 lab=en}
C {lab_pin.sym} 2420 -270 0 0 {name=l91 lab=hold}
C {lab_pin.sym} 2420 -300 0 0 {name=l92 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -100 0 0 {name=M24 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -130 0 0 {name=l93 lab=hold}
C {lab_pin.sym} 2380 -100 0 0 {name=l94 lab=en}
C {lab_pin.sym} 2420 -70 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 2420 -100 0 0 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -300 0 0 {name=M25 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 -330 0 0 {name=l97 lab=vdd}
C {lab_pin.sym} 2680 -300 0 0 {name=l98 lab=hold}
C {lab_pin.sym} 2720 -270 0 0 {name=l99 lab=hold_b}
C {lab_pin.sym} 2720 -300 0 0 {name=l100 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 -100 0 0 {name=M26 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 -130 0 0 {name=l101 lab=hold_b}
C {lab_pin.sym} 2680 -100 0 0 {name=l102 lab=hold}
C {lab_pin.sym} 2720 -70 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 2720 -100 0 0 {name=l104 lab=vss}
C {ipin.sym} -200 -150 0 0 {name=p8 lab=en}
C {opin.sym} 2100 -240 0 0 {name=p9 lab=hold}
C {opin.sym} 2100 -210 0 0 {name=p10 lab=hold_b}
