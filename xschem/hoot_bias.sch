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
T {feed_b and feed lag boost by two inverters, so that the switches open before the feeds stop and the holds} -300 700 0 0 0.2 0.2 {}
T {take over; with one signal for both, the clamp diodes pulled the lines 40 mV low as the boost ended} -300 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 800 0 0 {name=M55 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 770 0 0 {name=l119 lab=vdd}
C {lab_pin.sym} -220 800 0 0 {name=l120 lab=boost}
C {lab_pin.sym} -180 830 0 0 {name=l121 lab=feed_b}
C {lab_pin.sym} -180 800 0 0 {name=l122 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 880 0 0 {name=M56 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 850 0 0 {name=l123 lab=feed_b}
C {lab_pin.sym} -220 880 0 0 {name=l124 lab=boost}
C {lab_pin.sym} -180 910 0 0 {name=l125 lab=vss}
C {lab_pin.sym} -180 880 0 0 {name=l126 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -80 800 0 0 {name=M57 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -60 770 0 0 {name=l127 lab=vdd}
C {lab_pin.sym} -100 800 0 0 {name=l128 lab=feed_b}
C {lab_pin.sym} -60 830 0 0 {name=l129 lab=feed}
C {lab_pin.sym} -60 800 0 0 {name=l130 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -80 880 0 0 {name=M58 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -60 850 0 0 {name=l131 lab=feed}
C {lab_pin.sym} -100 880 0 0 {name=l132 lab=feed_b}
C {lab_pin.sym} -60 910 0 0 {name=l133 lab=vss}
C {lab_pin.sym} -60 880 0 0 {name=l134 lab=vss}
T {mirror-node boost: 50 to 175 uA (over the corners) flows into each mirror node through rhigh 1u x 5u (N)} 600 400 0 0 0.2 0.2 {}
T {and 1u x 4u (P); short-gate diodes 10u/1u and 300u/1u take it near the final voltages;} 600 420 0 0 0.2 0.2 {}
T {wide switches (10u) in the diode paths keep their drop small} 600 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1050 400 0 0 {name=M52 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1070 370 0 0 {name=l135 lab=vdd}
C {lab_pin.sym} 1030 400 0 0 {name=l136 lab=feed_b}
C {lab_pin.sym} 1070 430 0 0 {name=l137 lab=stack_b}
C {lab_pin.sym} 1070 400 0 0 {name=l138 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1050 480 0 0 {name=M26 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1070 450 0 0 {name=l139 lab=stack_b}
C {lab_pin.sym} 1030 480 0 0 {name=l140 lab=feed_b}
C {lab_pin.sym} 1070 510 0 0 {name=l141 lab=boost_n}
C {lab_pin.sym} 1070 480 0 0 {name=l142 lab=vdd}
C {sg13g2_pr/rhigh.sym} 1050 580 0 0 {name=R6 w=1e-6 l=5e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1050 550 0 0 {name=l143 lab=boost_n}
C {lab_pin.sym} 1050 610 0 0 {name=l144 lab=iref}
C {sg13g2_pr/sg13_lv_nmos.sym} 1150 500 0 0 {name=M27 l=0.13u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1170 470 0 0 {name=l145 lab=iref}
C {lab_pin.sym} 1130 500 0 0 {name=l146 lab=boost}
C {lab_pin.sym} 1170 530 0 0 {name=l147 lab=clamp_n}
C {lab_pin.sym} 1170 500 0 0 {name=l148 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1150 580 0 0 {name=M28 l=1u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1170 550 0 0 {name=l149 lab=clamp_n}
C {lab_pin.sym} 1130 580 0 0 {name=l150 lab=iref}
C {lab_pin.sym} 1170 610 0 0 {name=l151 lab=vss}
C {lab_pin.sym} 1170 580 0 0 {name=l152 lab=vss}
C {sg13g2_pr/rhigh.sym} 1300 500 0 0 {name=R7 w=1e-6 l=4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 470 0 0 {name=l153 lab=vbp_ref}
C {lab_pin.sym} 1300 530 0 0 {name=l154 lab=boost_p}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 600 0 0 {name=M29 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 570 0 0 {name=l155 lab=boost_p}
C {lab_pin.sym} 1280 600 0 0 {name=l156 lab=feed}
C {lab_pin.sym} 1320 630 0 0 {name=l157 lab=stack_c}
C {lab_pin.sym} 1320 600 0 0 {name=l158 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 680 0 0 {name=M53 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 650 0 0 {name=l159 lab=stack_c}
C {lab_pin.sym} 1280 680 0 0 {name=l160 lab=boost}
C {lab_pin.sym} 1320 710 0 0 {name=l161 lab=vss}
C {lab_pin.sym} 1320 680 0 0 {name=l162 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 500 0 0 {name=M30 l=0.13u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1440 470 0 0 {name=l163 lab=vbp_ref}
C {lab_pin.sym} 1400 500 0 0 {name=l164 lab=boost}
C {lab_pin.sym} 1440 530 0 0 {name=l165 lab=clamp_p}
C {lab_pin.sym} 1440 500 0 0 {name=l166 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1420 600 0 0 {name=M31 l=1u w=300u ng=30 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1440 570 0 0 {name=l167 lab=vdd}
C {lab_pin.sym} 1400 600 0 0 {name=l168 lab=vbp_ref}
C {lab_pin.sym} 1440 630 0 0 {name=l169 lab=clamp_p}
C {lab_pin.sym} 1440 600 0 0 {name=l170 lab=vdd}
T {hold the diode drains at their rails outside the boost} 1050 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1150 760 0 0 {name=M32 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1170 730 0 0 {name=l171 lab=clamp_n}
C {lab_pin.sym} 1130 760 0 0 {name=l172 lab=feed_b}
C {lab_pin.sym} 1170 790 0 0 {name=l173 lab=vss}
C {lab_pin.sym} 1170 760 0 0 {name=l174 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1420 760 0 0 {name=M33 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1440 730 0 0 {name=l175 lab=clamp_p}
C {lab_pin.sym} 1400 760 0 0 {name=l176 lab=feed}
C {lab_pin.sym} 1440 790 0 0 {name=l177 lab=vdd}
C {lab_pin.sym} 1440 760 0 0 {name=l178 lab=vdd}
T {line boost: each group of lines is switched onto its own boost node, fed through rhigh 1u x 2u} 600 880 0 0 0.2 0.2 {}
T {(N, 90 to 240 uA) and 2u x 2u (P, 190 to 540 uA), and caught near the final line voltages by short-gate} 600 900 0 0 0.2 0.2 {}
T {diodes 12u/1u and 150u/1u (60 mV short at ss_hot, 80 mV beyond at ff_hot). The lines get there within about 30 ns} 600 920 0 0 0.2 0.2 {}
T {after en rises, so both starving legs of each ring turn on together and the rings start at speed} 600 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 940 0 0 {name=M50 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 910 0 0 {name=l179 lab=vdd}
C {lab_pin.sym} 580 940 0 0 {name=l180 lab=feed_b}
C {lab_pin.sym} 620 970 0 0 {name=l181 lab=stack_n}
C {lab_pin.sym} 620 940 0 0 {name=l182 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1020 0 0 {name=M44 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 990 0 0 {name=l183 lab=stack_n}
C {lab_pin.sym} 580 1020 0 0 {name=l184 lab=feed_b}
C {lab_pin.sym} 620 1050 0 0 {name=l185 lab=lift_n}
C {lab_pin.sym} 620 1020 0 0 {name=l186 lab=vdd}
C {sg13g2_pr/rhigh.sym} 600 1120 0 0 {name=R8 w=1e-6 l=2e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 1090 0 0 {name=l187 lab=lift_n}
C {lab_pin.sym} 600 1150 0 0 {name=l188 lab=line_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1120 0 0 {name=M45 l=1u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1090 0 0 {name=l189 lab=line_n}
C {lab_pin.sym} 700 1120 0 0 {name=l190 lab=line_n}
C {lab_pin.sym} 740 1150 0 0 {name=l191 lab=vss}
C {lab_pin.sym} 740 1120 0 0 {name=l192 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1200 0 0 {name=M49 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1170 0 0 {name=l193 lab=lift_p}
C {lab_pin.sym} 980 1200 0 0 {name=l194 lab=feed}
C {lab_pin.sym} 1020 1230 0 0 {name=l195 lab=stack_p}
C {lab_pin.sym} 1020 1200 0 0 {name=l196 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1250 0 0 {name=M51 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1220 0 0 {name=l197 lab=stack_p}
C {lab_pin.sym} 980 1250 0 0 {name=l198 lab=boost}
C {lab_pin.sym} 1020 1280 0 0 {name=l199 lab=vss}
C {lab_pin.sym} 1020 1250 0 0 {name=l200 lab=vss}
T {stacked feed switches (M52/M26, M53/M29, M50/M44, M49/M51): each feed blocks the full supply while the} 600 1560 0 0 0.2 0.2 {}
T {boost is off, and the stacks keep the power-down leakage near that of the bank with two single feeds.} 600 1580 0 0 0.2 0.2 {}
T {The lower NMOS of each stack opens first, so that its midpoint is left high and settles without drawing supply current} 600 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1000 1100 0 0 {name=R9 w=2e-6 l=2e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 1070 0 0 {name=l201 lab=line_p}
C {lab_pin.sym} 1000 1130 0 0 {name=l202 lab=lift_p}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 1020 0 0 {name=M46 l=1u w=150u ng=15 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 990 0 0 {name=l203 lab=vdd}
C {lab_pin.sym} 1100 1020 0 0 {name=l204 lab=line_p}
C {lab_pin.sym} 1140 1050 0 0 {name=l205 lab=line_p}
C {lab_pin.sym} 1140 1020 0 0 {name=l206 lab=vdd}
T {vbn line switches 16u/0.13u: under 2 kOhm at ss_cold} 600 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1340 0 0 {name=M22 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1310 0 0 {name=l207 lab=line_n}
C {lab_pin.sym} 580 1340 0 0 {name=l208 lab=boost}
C {lab_pin.sym} 620 1370 0 0 {name=l209 lab=vbn1}
C {lab_pin.sym} 620 1340 0 0 {name=l210 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1340 0 0 {name=M23 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1310 0 0 {name=l211 lab=line_n}
C {lab_pin.sym} 680 1340 0 0 {name=l212 lab=boost}
C {lab_pin.sym} 720 1370 0 0 {name=l213 lab=vbn2}
C {lab_pin.sym} 720 1340 0 0 {name=l214 lab=vss}
T {vbp line switches are transmission gates 40u/0.13u, because vbp sits near mid-rail,} 900 1260 0 0 0.2 0.2 {}
T {where one 4u device alone is above 20 kOhm at ss_cold} 900 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1340 0 0 {name=M24 l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1310 0 0 {name=l215 lab=line_p}
C {lab_pin.sym} 880 1340 0 0 {name=l216 lab=boost}
C {lab_pin.sym} 920 1370 0 0 {name=l217 lab=vbp1}
C {lab_pin.sym} 920 1340 0 0 {name=l218 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1340 0 0 {name=M40 l=0.13u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1310 0 0 {name=l219 lab=line_p}
C {lab_pin.sym} 980 1340 0 0 {name=l220 lab=boost_b}
C {lab_pin.sym} 1020 1370 0 0 {name=l221 lab=vbp1}
C {lab_pin.sym} 1020 1340 0 0 {name=l222 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1340 0 0 {name=M25 l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 1310 0 0 {name=l223 lab=line_p}
C {lab_pin.sym} 1080 1340 0 0 {name=l224 lab=boost}
C {lab_pin.sym} 1120 1370 0 0 {name=l225 lab=vbp2}
C {lab_pin.sym} 1120 1340 0 0 {name=l226 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1340 0 0 {name=M41 l=0.13u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1310 0 0 {name=l227 lab=line_p}
C {lab_pin.sym} 1180 1340 0 0 {name=l228 lab=boost_b}
C {lab_pin.sym} 1220 1370 0 0 {name=l229 lab=vbp2}
C {lab_pin.sym} 1220 1340 0 0 {name=l230 lab=vdd}
T {hold the boost nodes at their rails outside the boost} 600 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1520 0 0 {name=M47 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1490 0 0 {name=l231 lab=line_n}
C {lab_pin.sym} 700 1520 0 0 {name=l232 lab=feed_b}
C {lab_pin.sym} 740 1550 0 0 {name=l233 lab=vss}
C {lab_pin.sym} 740 1520 0 0 {name=l234 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 1520 0 0 {name=M48 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 1490 0 0 {name=l235 lab=line_p}
C {lab_pin.sym} 1100 1520 0 0 {name=l236 lab=feed}
C {lab_pin.sym} 1140 1550 0 0 {name=l237 lab=vdd}
C {lab_pin.sym} 1140 1520 0 0 {name=l238 lab=vdd}
C {iopin.sym} -300 -560 0 0 {name=p6 lab=vdd}
C {iopin.sym} -300 -530 0 0 {name=p7 lab=vss}
C {iopin.sym} -300 -500 0 0 {name=p1 lab=iref}
C {ipin.sym} -300 -470 0 0 {name=p8 lab=en}
C {opin.sym} 1300 -560 0 0 {name=p2 lab=vbn1}
C {opin.sym} 1300 -530 0 0 {name=p3 lab=vbp1}
C {opin.sym} 1300 -500 0 0 {name=p4 lab=vbn2}
C {opin.sym} 1300 -470 0 0 {name=p5 lab=vbp2}
