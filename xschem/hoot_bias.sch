v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {reference diode and mirror: 21.9u/40u each, 876 um2 for low flicker,} -300 220 0 0 0.2 0.2 {}
T {W/L keeps vbn at 0.49 V (tt) so the starving legs draw their planned current} -300 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=M1 l=40u w=21.9u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l1 lab=iref}
C {lab_pin.sym} -20 100 0 0 {name=l2 lab=iref}
C {lab_pin.sym} 20 130 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 100 0 0 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=M2 l=40u w=21.9u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 70 0 0 {name=l5 lab=vbp_ref}
C {lab_pin.sym} 180 100 0 0 {name=l6 lab=iref}
C {lab_pin.sym} 220 130 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 220 100 0 0 {name=l8 lab=vss}
T {PMOS diode: 100u/20u, 2000 um2 for low flicker} 120 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -160 0 0 {name=M3 l=20u w=100u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -190 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 180 -160 0 0 {name=l10 lab=vbp_ref}
C {lab_pin.sym} 220 -130 0 0 {name=l11 lab=vbp_ref}
C {lab_pin.sym} 220 -160 0 0 {name=l12 lab=vdd}
T {power-down: the reference current goes to vss, the PMOS branch is off;} -300 -440 0 0 0.2 0.2 {}
T {The lines are also cut from the mirror nodes (M34, M35, gates at en) and held at their rails, so that} -300 -420 0 0 0.2 0.2 {}
T {they stay off while the supply is too low for M6 to take the reference current} -300 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -340 0 0 {name=M4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 -370 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} -220 -340 0 0 {name=l14 lab=en}
C {lab_pin.sym} -180 -310 0 0 {name=l15 lab=en_b}
C {lab_pin.sym} -180 -340 0 0 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -260 0 0 {name=M5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -290 0 0 {name=l17 lab=en_b}
C {lab_pin.sym} -220 -260 0 0 {name=l18 lab=en}
C {lab_pin.sym} -180 -230 0 0 {name=l19 lab=vss}
C {lab_pin.sym} -180 -260 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -50 -260 0 0 {name=M6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -30 -290 0 0 {name=l21 lab=iref}
C {lab_pin.sym} -70 -260 0 0 {name=l22 lab=en_b}
C {lab_pin.sym} -30 -230 0 0 {name=l23 lab=vss}
C {lab_pin.sym} -30 -260 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 50 -340 0 0 {name=M7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 70 -370 0 0 {name=l25 lab=vbp_ref}
C {lab_pin.sym} 30 -340 0 0 {name=l26 lab=en}
C {lab_pin.sym} 70 -310 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 70 -340 0 0 {name=l28 lab=vdd}
T {vbn lines: rhigh 1u x 10u (15 kOhm) and 20u/10u MOS decoupling, RC near 45 ns with the stage gates} 500 -420 0 0 0.2 0.2 {}
T {vbp lines: rhigh 1u x 5u (7 kOhm) and 40u/10u MOS decoupling, RC near 35 ns.} 500 -400 0 0 0.2 0.2 {}
T {Low R keeps the resistor noise small, and the large mirror gates hold the shared nodes} 500 -380 0 0 0.2 0.2 {}
T {still at the ring frequency, so the rings stay as well apart as with 28.5 kOhm and 3.6 pF} 500 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 500 -300 0 0 {name=R1 w=1e-6 l=10e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 -330 0 0 {name=l29 lab=vbn_src}
C {lab_pin.sym} 500 -270 0 0 {name=l30 lab=vbn1}
C {sg13g2_pr/rhigh.sym} 620 -300 0 0 {name=R2 w=1e-6 l=10e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 620 -330 0 0 {name=l31 lab=vbn_src}
C {lab_pin.sym} 620 -270 0 0 {name=l32 lab=vbn2}
C {sg13g2_pr/rhigh.sym} 740 -300 0 0 {name=R3 w=1e-6 l=5e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 740 -330 0 0 {name=l33 lab=vbp_src}
C {lab_pin.sym} 740 -270 0 0 {name=l34 lab=vbp1}
C {sg13g2_pr/rhigh.sym} 860 -300 0 0 {name=R4 w=1e-6 l=5e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 860 -330 0 0 {name=l35 lab=vbp_src}
C {lab_pin.sym} 860 -270 0 0 {name=l36 lab=vbp2}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -160 0 0 {name=M8 l=10u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -190 0 0 {name=l37 lab=vss}
C {lab_pin.sym} 480 -160 0 0 {name=l38 lab=vbn1}
C {lab_pin.sym} 520 -130 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 520 -160 0 0 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 -160 0 0 {name=M9 l=10u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 -190 0 0 {name=l41 lab=vss}
C {lab_pin.sym} 600 -160 0 0 {name=l42 lab=vbn2}
C {lab_pin.sym} 640 -130 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 640 -160 0 0 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 -160 0 0 {name=M10 l=10u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 760 -190 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 720 -160 0 0 {name=l46 lab=vbp1}
C {lab_pin.sym} 760 -130 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 760 -160 0 0 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 -160 0 0 {name=M11 l=10u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 -190 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 840 -160 0 0 {name=l50 lab=vbp2}
C {lab_pin.sym} 880 -130 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 880 -160 0 0 {name=l52 lab=vdd}
T {line switches 20u/0.13u: a few hundred ohms against the line resistors, so their noise stays small} 500 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -520 0 0 {name=M34 l=0.13u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -550 0 0 {name=l53 lab=iref}
C {lab_pin.sym} 480 -520 0 0 {name=l54 lab=en}
C {lab_pin.sym} 520 -490 0 0 {name=l55 lab=vbn_src}
C {lab_pin.sym} 520 -520 0 0 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 -520 0 0 {name=M35 l=0.13u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 -550 0 0 {name=l57 lab=vbp_ref}
C {lab_pin.sym} 720 -520 0 0 {name=l58 lab=en}
C {lab_pin.sym} 760 -490 0 0 {name=l59 lab=vbp_src}
C {lab_pin.sym} 760 -520 0 0 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 -300 0 0 {name=M36 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 -330 0 0 {name=l61 lab=vbn1}
C {lab_pin.sym} 960 -300 0 0 {name=l62 lab=en_b}
C {lab_pin.sym} 1000 -270 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 1000 -300 0 0 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 -300 0 0 {name=M37 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 -330 0 0 {name=l65 lab=vbn2}
C {lab_pin.sym} 1060 -300 0 0 {name=l66 lab=en_b}
C {lab_pin.sym} 1100 -270 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 1100 -300 0 0 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 -300 0 0 {name=M38 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1200 -330 0 0 {name=l69 lab=vbp1}
C {lab_pin.sym} 1160 -300 0 0 {name=l70 lab=en}
C {lab_pin.sym} 1200 -270 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 1200 -300 0 0 {name=l72 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 -300 0 0 {name=M39 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 -330 0 0 {name=l73 lab=vbp2}
C {lab_pin.sym} 1260 -300 0 0 {name=l74 lab=en}
C {lab_pin.sym} 1300 -270 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 1300 -300 0 0 {name=l76 lab=vdd}
T {one-shot: rhigh 0.5u x 70u into a 10u/10u MOS capacitor, 110 to 180 ns over the corners} -300 420 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} -200 520 0 0 {name=R5 w=0.5e-6 l=70e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -200 490 0 0 {name=l77 lab=en}
C {lab_pin.sym} -200 550 0 0 {name=l78 lab=delay}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 560 0 0 {name=M12 l=10u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 530 0 0 {name=l79 lab=vss}
C {lab_pin.sym} -120 560 0 0 {name=l80 lab=delay}
C {lab_pin.sym} -80 590 0 0 {name=l81 lab=vss}
C {lab_pin.sym} -80 560 0 0 {name=l82 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 560 0 0 {name=M13 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 530 0 0 {name=l83 lab=delay}
C {lab_pin.sym} -20 560 0 0 {name=l84 lab=en_b}
C {lab_pin.sym} 20 590 0 0 {name=l85 lab=vss}
C {lab_pin.sym} 20 560 0 0 {name=l86 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 480 0 0 {name=M14 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 140 450 0 0 {name=l87 lab=vdd}
C {lab_pin.sym} 100 480 0 0 {name=l88 lab=delay}
C {lab_pin.sym} 140 510 0 0 {name=l89 lab=delay_b}
C {lab_pin.sym} 140 480 0 0 {name=l90 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 560 0 0 {name=M15 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 140 530 0 0 {name=l91 lab=delay_b}
C {lab_pin.sym} 100 560 0 0 {name=l92 lab=delay}
C {lab_pin.sym} 140 590 0 0 {name=l93 lab=vss}
C {lab_pin.sym} 140 560 0 0 {name=l94 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 480 0 0 {name=M16 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 450 0 0 {name=l95 lab=vdd}
C {lab_pin.sym} 220 480 0 0 {name=l96 lab=en}
C {lab_pin.sym} 260 510 0 0 {name=l97 lab=boost_b}
C {lab_pin.sym} 260 480 0 0 {name=l98 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 480 0 0 {name=M17 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 360 450 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 320 480 0 0 {name=l100 lab=delay_b}
C {lab_pin.sym} 360 510 0 0 {name=l101 lab=boost_b}
C {lab_pin.sym} 360 480 0 0 {name=l102 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 290 560 0 0 {name=M18 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 310 530 0 0 {name=l103 lab=boost_b}
C {lab_pin.sym} 270 560 0 0 {name=l104 lab=en}
C {lab_pin.sym} 310 590 0 0 {name=l105 lab=nand_mid}
C {lab_pin.sym} 310 560 0 0 {name=l106 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 290 640 0 0 {name=M19 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 310 610 0 0 {name=l107 lab=nand_mid}
C {lab_pin.sym} 270 640 0 0 {name=l108 lab=delay_b}
C {lab_pin.sym} 310 670 0 0 {name=l109 lab=vss}
C {lab_pin.sym} 310 640 0 0 {name=l110 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 480 0 0 {name=M20 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 450 0 0 {name=l111 lab=vdd}
C {lab_pin.sym} 420 480 0 0 {name=l112 lab=boost_b}
C {lab_pin.sym} 460 510 0 0 {name=l113 lab=boost}
C {lab_pin.sym} 460 480 0 0 {name=l114 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 560 0 0 {name=M21 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 530 0 0 {name=l115 lab=boost}
C {lab_pin.sym} 420 560 0 0 {name=l116 lab=boost_b}
C {lab_pin.sym} 460 590 0 0 {name=l117 lab=vss}
C {lab_pin.sym} 460 560 0 0 {name=l118 lab=vss}
T {boost: the line resistors are bypassed, and 60 to 170 uA (over the corners) flows into each side} 600 400 0 0 0.2 0.2 {}
T {through rhigh 1u x 5u (N) and 1u x 4u (P); short-gate diodes 8u/1u and 300u/1u take it near the} 600 420 0 0 0.2 0.2 {}
T {final voltages at tt; wide switches (10u) in the diode paths keep their drop small} 600 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 540 0 0 {name=M22 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 510 0 0 {name=l119 lab=iref}
C {lab_pin.sym} 580 540 0 0 {name=l120 lab=boost}
C {lab_pin.sym} 620 570 0 0 {name=l121 lab=vbn1}
C {lab_pin.sym} 620 540 0 0 {name=l122 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 540 0 0 {name=M23 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 510 0 0 {name=l123 lab=iref}
C {lab_pin.sym} 680 540 0 0 {name=l124 lab=boost}
C {lab_pin.sym} 720 570 0 0 {name=l125 lab=vbn2}
C {lab_pin.sym} 720 540 0 0 {name=l126 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 540 0 0 {name=M24 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 510 0 0 {name=l127 lab=vbp_ref}
C {lab_pin.sym} 780 540 0 0 {name=l128 lab=boost}
C {lab_pin.sym} 820 570 0 0 {name=l129 lab=vbp1}
C {lab_pin.sym} 820 540 0 0 {name=l130 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 540 0 0 {name=M25 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 510 0 0 {name=l131 lab=vbp_ref}
C {lab_pin.sym} 880 540 0 0 {name=l132 lab=boost}
C {lab_pin.sym} 920 570 0 0 {name=l133 lab=vbp2}
C {lab_pin.sym} 920 540 0 0 {name=l134 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1050 480 0 0 {name=M26 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1070 450 0 0 {name=l135 lab=vdd}
C {lab_pin.sym} 1030 480 0 0 {name=l136 lab=boost_b}
C {lab_pin.sym} 1070 510 0 0 {name=l137 lab=boost_n}
C {lab_pin.sym} 1070 480 0 0 {name=l138 lab=vdd}
C {sg13g2_pr/rhigh.sym} 1050 580 0 0 {name=R6 w=1e-6 l=5e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1050 550 0 0 {name=l139 lab=boost_n}
C {lab_pin.sym} 1050 610 0 0 {name=l140 lab=iref}
C {sg13g2_pr/sg13_lv_nmos.sym} 1150 500 0 0 {name=M27 l=0.13u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1170 470 0 0 {name=l141 lab=iref}
C {lab_pin.sym} 1130 500 0 0 {name=l142 lab=boost}
C {lab_pin.sym} 1170 530 0 0 {name=l143 lab=clamp_n}
C {lab_pin.sym} 1170 500 0 0 {name=l144 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1150 580 0 0 {name=M28 l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1170 550 0 0 {name=l145 lab=clamp_n}
C {lab_pin.sym} 1130 580 0 0 {name=l146 lab=iref}
C {lab_pin.sym} 1170 610 0 0 {name=l147 lab=vss}
C {lab_pin.sym} 1170 580 0 0 {name=l148 lab=vss}
C {sg13g2_pr/rhigh.sym} 1300 500 0 0 {name=R7 w=1e-6 l=4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 470 0 0 {name=l149 lab=vbp_ref}
C {lab_pin.sym} 1300 530 0 0 {name=l150 lab=boost_p}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 600 0 0 {name=M29 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 570 0 0 {name=l151 lab=boost_p}
C {lab_pin.sym} 1280 600 0 0 {name=l152 lab=boost}
C {lab_pin.sym} 1320 630 0 0 {name=l153 lab=vss}
C {lab_pin.sym} 1320 600 0 0 {name=l154 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 500 0 0 {name=M30 l=0.13u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1440 470 0 0 {name=l155 lab=vbp_ref}
C {lab_pin.sym} 1400 500 0 0 {name=l156 lab=boost}
C {lab_pin.sym} 1440 530 0 0 {name=l157 lab=clamp_p}
C {lab_pin.sym} 1440 500 0 0 {name=l158 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1420 600 0 0 {name=M31 l=1u w=300u ng=30 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1440 570 0 0 {name=l159 lab=vdd}
C {lab_pin.sym} 1400 600 0 0 {name=l160 lab=vbp_ref}
C {lab_pin.sym} 1440 630 0 0 {name=l161 lab=clamp_p}
C {lab_pin.sym} 1440 600 0 0 {name=l162 lab=vdd}
T {hold the diode drains at their rails outside the boost} 1050 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1150 760 0 0 {name=M32 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1170 730 0 0 {name=l163 lab=clamp_n}
C {lab_pin.sym} 1130 760 0 0 {name=l164 lab=boost_b}
C {lab_pin.sym} 1170 790 0 0 {name=l165 lab=vss}
C {lab_pin.sym} 1170 760 0 0 {name=l166 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1420 760 0 0 {name=M33 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1440 730 0 0 {name=l167 lab=clamp_p}
C {lab_pin.sym} 1400 760 0 0 {name=l168 lab=boost}
C {lab_pin.sym} 1440 790 0 0 {name=l169 lab=vdd}
C {lab_pin.sym} 1440 760 0 0 {name=l170 lab=vdd}
C {iopin.sym} -300 -560 0 0 {name=p6 lab=vdd}
C {iopin.sym} -300 -530 0 0 {name=p7 lab=vss}
C {iopin.sym} -300 -500 0 0 {name=p1 lab=iref}
C {ipin.sym} -300 -470 0 0 {name=p8 lab=en}
C {opin.sym} 1300 -560 0 0 {name=p2 lab=vbn1}
C {opin.sym} 1300 -530 0 0 {name=p3 lab=vbp1}
C {opin.sym} 1300 -500 0 0 {name=p4 lab=vbn2}
C {opin.sym} 1300 -470 0 0 {name=p5 lab=vbp2}
