v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {flip-flop 1, TSPC with D at vdd: sets on the first r1 rise after tin_b falls} -60 -180 0 0 0.2 0.2 {}
T {stage 1, 0.3u: near minimum, light load on r1} -60 -140 0 0 0.2 0.2 {}
T {stage 2 precharge 0.5u, evaluate 0.6u: s2 falls before stage 3 reacts} 240 -140 0 0 0.2 0.2 {}
T {clear 0.3u: holds s2 low while tin_b is high} 440 140 0 0 0.2 0.2 {}
T {stage 3, 0.5u/0.3u} 540 -140 0 0 0.2 0.2 {}
T {keeper L=1u: weak, settles q1_b when tin_b falls on an r1 edge} 840 -140 0 0 0.2 0.2 {}
T {flip-flop 2, same sizes, D is q1_d, output q2_b} -60 420 0 0 0.2 0.2 {}
T {hold delay, two inverters at L=1u: q1 reaches flip-flop 2 after its s2 has evaluated} 1100 420 0 0 0.2 0.2 {}
T {NOR 1.5u/0.5u: two PMOS in series} 1440 -140 0 0 0.2 0.2 {}
T {output delay, L=1u then 1.5u/0.5u: tin2 moves 0.4 ns after r1, hold margin for the ring-1 flip-flops; drives 10 fF} 1800 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=ff1_mid}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 100 0 0 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l5 lab=ff1_mid}
C {lab_pin.sym} -20 100 0 0 {name=l6 lab=r1}
C {lab_pin.sym} 20 130 0 0 {name=l7 lab=ff1_s1}
C {lab_pin.sym} 20 100 0 0 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l9 lab=ff1_s1}
C {lab_pin.sym} -20 200 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} 20 230 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 20 200 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=M4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 280 0 0 0 {name=l14 lab=r1}
C {lab_pin.sym} 320 30 0 0 {name=l15 lab=ff1_pre}
C {lab_pin.sym} 320 0 0 0 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 100 0 0 {name=M5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 70 0 0 {name=l17 lab=ff1_pre}
C {lab_pin.sym} 280 100 0 0 {name=l18 lab=tin_b}
C {lab_pin.sym} 320 130 0 0 {name=l19 lab=ff1_s2}
C {lab_pin.sym} 320 100 0 0 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=M6 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 170 0 0 {name=l21 lab=ff1_s2}
C {lab_pin.sym} 280 200 0 0 {name=l22 lab=ff1_s1}
C {lab_pin.sym} 320 230 0 0 {name=l23 lab=ff1_eval}
C {lab_pin.sym} 320 200 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 300 0 0 {name=M7 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 270 0 0 {name=l25 lab=ff1_eval}
C {lab_pin.sym} 280 300 0 0 {name=l26 lab=r1}
C {lab_pin.sym} 320 330 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 320 300 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 200 0 0 {name=M8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 470 170 0 0 {name=l29 lab=ff1_s2}
C {lab_pin.sym} 430 200 0 0 {name=l30 lab=tin_b}
C {lab_pin.sym} 470 230 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 470 200 0 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 580 0 0 0 {name=l34 lab=ff1_s2}
C {lab_pin.sym} 620 30 0 0 {name=l35 lab=q1_b}
C {lab_pin.sym} 620 0 0 0 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=M10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 70 0 0 {name=l37 lab=q1_b}
C {lab_pin.sym} 580 100 0 0 {name=l38 lab=r1}
C {lab_pin.sym} 620 130 0 0 {name=l39 lab=ff1_hold}
C {lab_pin.sym} 620 100 0 0 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=M11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l41 lab=ff1_hold}
C {lab_pin.sym} 580 200 0 0 {name=l42 lab=ff1_s2}
C {lab_pin.sym} 620 230 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 620 200 0 0 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=M12 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 880 0 0 0 {name=l46 lab=q1_b}
C {lab_pin.sym} 920 30 0 0 {name=l47 lab=q1}
C {lab_pin.sym} 920 0 0 0 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 100 0 0 {name=M13 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 70 0 0 {name=l49 lab=q1}
C {lab_pin.sym} 880 100 0 0 {name=l50 lab=q1_b}
C {lab_pin.sym} 920 130 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 920 100 0 0 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 0 0 0 {name=M14 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 1080 0 0 0 {name=l54 lab=q1}
C {lab_pin.sym} 1120 30 0 0 {name=l55 lab=q1_b}
C {lab_pin.sym} 1120 0 0 0 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 100 0 0 {name=M15 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 70 0 0 {name=l57 lab=q1_b}
C {lab_pin.sym} 1080 100 0 0 {name=l58 lab=q1}
C {lab_pin.sym} 1120 130 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 1120 100 0 0 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=M16 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} -20 600 0 0 {name=l62 lab=q1_d}
C {lab_pin.sym} 20 630 0 0 {name=l63 lab=ff2_mid}
C {lab_pin.sym} 20 600 0 0 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 700 0 0 {name=M17 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 670 0 0 {name=l65 lab=ff2_mid}
C {lab_pin.sym} -20 700 0 0 {name=l66 lab=r1}
C {lab_pin.sym} 20 730 0 0 {name=l67 lab=ff2_s1}
C {lab_pin.sym} 20 700 0 0 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=M18 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l69 lab=ff2_s1}
C {lab_pin.sym} -20 800 0 0 {name=l70 lab=q1_d}
C {lab_pin.sym} 20 830 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 20 800 0 0 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 600 0 0 {name=M19 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 570 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} 280 600 0 0 {name=l74 lab=r1}
C {lab_pin.sym} 320 630 0 0 {name=l75 lab=ff2_pre}
C {lab_pin.sym} 320 600 0 0 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 700 0 0 {name=M20 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 670 0 0 {name=l77 lab=ff2_pre}
C {lab_pin.sym} 280 700 0 0 {name=l78 lab=tin_b}
C {lab_pin.sym} 320 730 0 0 {name=l79 lab=ff2_s2}
C {lab_pin.sym} 320 700 0 0 {name=l80 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 800 0 0 {name=M21 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 770 0 0 {name=l81 lab=ff2_s2}
C {lab_pin.sym} 280 800 0 0 {name=l82 lab=ff2_s1}
C {lab_pin.sym} 320 830 0 0 {name=l83 lab=ff2_eval}
C {lab_pin.sym} 320 800 0 0 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 900 0 0 {name=M22 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 870 0 0 {name=l85 lab=ff2_eval}
C {lab_pin.sym} 280 900 0 0 {name=l86 lab=r1}
C {lab_pin.sym} 320 930 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 320 900 0 0 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 800 0 0 {name=M23 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 470 770 0 0 {name=l89 lab=ff2_s2}
C {lab_pin.sym} 430 800 0 0 {name=l90 lab=tin_b}
C {lab_pin.sym} 470 830 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 470 800 0 0 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 600 0 0 {name=M24 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=l93 lab=vdd}
C {lab_pin.sym} 580 600 0 0 {name=l94 lab=ff2_s2}
C {lab_pin.sym} 620 630 0 0 {name=l95 lab=q2_b}
C {lab_pin.sym} 620 600 0 0 {name=l96 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 700 0 0 {name=M25 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 670 0 0 {name=l97 lab=q2_b}
C {lab_pin.sym} 580 700 0 0 {name=l98 lab=r1}
C {lab_pin.sym} 620 730 0 0 {name=l99 lab=ff2_hold}
C {lab_pin.sym} 620 700 0 0 {name=l100 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 800 0 0 {name=M26 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 770 0 0 {name=l101 lab=ff2_hold}
C {lab_pin.sym} 580 800 0 0 {name=l102 lab=ff2_s2}
C {lab_pin.sym} 620 830 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 620 800 0 0 {name=l104 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=M27 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l105 lab=vdd}
C {lab_pin.sym} 1480 0 0 0 {name=l106 lab=tin_b}
C {lab_pin.sym} 1520 30 0 0 {name=l107 lab=nor_up}
C {lab_pin.sym} 1520 0 0 0 {name=l108 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 100 0 0 {name=M28 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 70 0 0 {name=l109 lab=nor_up}
C {lab_pin.sym} 1480 100 0 0 {name=l110 lab=q2_b}
C {lab_pin.sym} 1520 130 0 0 {name=l111 lab=nor_out}
C {lab_pin.sym} 1520 100 0 0 {name=l112 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 200 0 0 {name=M29 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 170 0 0 {name=l113 lab=nor_out}
C {lab_pin.sym} 1480 200 0 0 {name=l114 lab=tin_b}
C {lab_pin.sym} 1520 230 0 0 {name=l115 lab=vss}
C {lab_pin.sym} 1520 200 0 0 {name=l116 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 200 0 0 {name=M30 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 170 0 0 {name=l117 lab=nor_out}
C {lab_pin.sym} 1680 200 0 0 {name=l118 lab=q2_b}
C {lab_pin.sym} 1720 230 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 1720 200 0 0 {name=l120 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 600 0 0 {name=M31 l=1u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 570 0 0 {name=l121 lab=vdd}
C {lab_pin.sym} 1080 600 0 0 {name=l122 lab=q1}
C {lab_pin.sym} 1120 630 0 0 {name=l123 lab=q1_dly_b}
C {lab_pin.sym} 1120 600 0 0 {name=l124 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 700 0 0 {name=M32 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 670 0 0 {name=l125 lab=q1_dly_b}
C {lab_pin.sym} 1080 700 0 0 {name=l126 lab=q1}
C {lab_pin.sym} 1120 730 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 1120 700 0 0 {name=l128 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 600 0 0 {name=M33 l=1u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 570 0 0 {name=l129 lab=vdd}
C {lab_pin.sym} 1280 600 0 0 {name=l130 lab=q1_dly_b}
C {lab_pin.sym} 1320 630 0 0 {name=l131 lab=q1_d}
C {lab_pin.sym} 1320 600 0 0 {name=l132 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 700 0 0 {name=M34 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 670 0 0 {name=l133 lab=q1_d}
C {lab_pin.sym} 1280 700 0 0 {name=l134 lab=q1_dly_b}
C {lab_pin.sym} 1320 730 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 1320 700 0 0 {name=l136 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 0 0 0 {name=M35 l=1u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 -30 0 0 {name=l137 lab=vdd}
C {lab_pin.sym} 1880 0 0 0 {name=l138 lab=nor_out}
C {lab_pin.sym} 1920 30 0 0 {name=l139 lab=tin2_b}
C {lab_pin.sym} 1920 0 0 0 {name=l140 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 100 0 0 {name=M36 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 70 0 0 {name=l141 lab=tin2_b}
C {lab_pin.sym} 1880 100 0 0 {name=l142 lab=nor_out}
C {lab_pin.sym} 1920 130 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 1920 100 0 0 {name=l144 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 0 0 0 {name=M37 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 0 {name=l145 lab=vdd}
C {lab_pin.sym} 2080 0 0 0 {name=l146 lab=tin2_b}
C {lab_pin.sym} 2120 30 0 0 {name=l147 lab=tin2}
C {lab_pin.sym} 2120 0 0 0 {name=l148 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 100 0 0 {name=M38 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 70 0 0 {name=l149 lab=tin2}
C {lab_pin.sym} 2080 100 0 0 {name=l150 lab=tin2_b}
C {lab_pin.sym} 2120 130 0 0 {name=l151 lab=vss}
C {lab_pin.sym} 2120 100 0 0 {name=l152 lab=vss}
C {ipin.sym} -200 -300 0 0 {name=p1 lab=r1}
C {ipin.sym} -200 -270 0 0 {name=p2 lab=tin_b}
C {opin.sym} 2200 -300 0 0 {name=p3 lab=tin2}
C {iopin.sym} -200 -240 0 0 {name=p4 lab=vdd}
C {iopin.sym} -200 -210 0 0 {name=p5 lab=vss}
T {clear while en is low: r1 is stopped, so q2_b would float; 0.5u overrides the L=1u keeper} 2400 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -300 0 0 {name=M39 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -330 0 0 {name=l153 lab=vdd}
C {lab_pin.sym} 2380 -300 0 0 {name=l154 lab=en}
C {lab_pin.sym} 2420 -270 0 0 {name=l155 lab=q1_b}
C {lab_pin.sym} 2420 -300 0 0 {name=l156 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -100 0 0 {name=M40 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -130 0 0 {name=l157 lab=vdd}
C {lab_pin.sym} 2380 -100 0 0 {name=l158 lab=en}
C {lab_pin.sym} 2420 -70 0 0 {name=l159 lab=q2_b}
C {lab_pin.sym} 2420 -100 0 0 {name=l160 lab=vdd}
C {ipin.sym} -200 -180 0 0 {name=p6 lab=en}
