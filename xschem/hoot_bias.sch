v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {diode and mirror: large area for in-band flicker noise, W/L for Vov near 0.25 V in the ring's legs} -300 200 0 0 0.2 0.2 {}
T {PMOS diode: large area, fed 10 uA by M2} 260 -200 0 0 0.2 0.2 {}
T {rhigh 28.5 kOhm, no DC current: R balances its thermal noise against decoupling area and start-up time} 600 -260 0 0 0.2 0.2 {}
T {MOS decoupling 0.9 pF plus the ring gates (2.7 pF): RC near 100 ns} 600 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=M1 l=20u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l1 lab=iref}
C {lab_pin.sym} -20 100 0 0 {name=l2 lab=iref}
C {lab_pin.sym} 20 130 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 100 0 0 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 100 0 0 {name=M2 l=20u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 70 0 0 {name=l5 lab=vbp_ref}
C {lab_pin.sym} 280 100 0 0 {name=l6 lab=iref}
C {lab_pin.sym} 320 130 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 320 100 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -100 0 0 {name=M3 l=10u w=50u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -130 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 280 -100 0 0 {name=l10 lab=vbp_ref}
C {lab_pin.sym} 320 -70 0 0 {name=l11 lab=vbp_ref}
C {lab_pin.sym} 320 -100 0 0 {name=l12 lab=vdd}
C {sg13g2_pr/rhigh.sym} 600 -100 0 0 {name=R1 w=1e-6 l=20e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -130 0 0 {name=l13 lab=iref}
C {lab_pin.sym} 600 -70 0 0 {name=l14 lab=vbn1}
C {sg13g2_pr/rhigh.sym} 750 -100 0 0 {name=R2 w=1e-6 l=20e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 750 -130 0 0 {name=l15 lab=iref}
C {lab_pin.sym} 750 -70 0 0 {name=l16 lab=vbn2}
C {sg13g2_pr/rhigh.sym} 900 -100 0 0 {name=R3 w=1e-6 l=20e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 -130 0 0 {name=l17 lab=vbp_ref}
C {lab_pin.sym} 900 -70 0 0 {name=l18 lab=vbp1}
C {sg13g2_pr/rhigh.sym} 1050 -100 0 0 {name=R4 w=1e-6 l=20e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1050 -130 0 0 {name=l19 lab=vbp_ref}
C {lab_pin.sym} 1050 -70 0 0 {name=l20 lab=vbp2}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 150 0 0 {name=M4 l=10u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 120 0 0 {name=l21 lab=vss}
C {lab_pin.sym} 580 150 0 0 {name=l22 lab=vbn1}
C {lab_pin.sym} 620 180 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 620 150 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 150 0 0 {name=M5 l=10u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 120 0 0 {name=l25 lab=vss}
C {lab_pin.sym} 730 150 0 0 {name=l26 lab=vbn2}
C {lab_pin.sym} 770 180 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 770 150 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 150 0 0 {name=M6 l=10u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 120 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 880 150 0 0 {name=l30 lab=vbp1}
C {lab_pin.sym} 920 180 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 920 150 0 0 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1050 150 0 0 {name=M7 l=10u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1070 120 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 1030 150 0 0 {name=l34 lab=vbp2}
C {lab_pin.sym} 1070 180 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 1070 150 0 0 {name=l36 lab=vdd}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=iref}
C {opin.sym} 1300 -300 0 0 {name=p2 lab=vbn1}
C {opin.sym} 1300 -270 0 0 {name=p3 lab=vbp1}
C {opin.sym} 1300 -240 0 0 {name=p4 lab=vbn2}
C {opin.sym} 1300 -210 0 0 {name=p5 lab=vbp2}
C {iopin.sym} -300 -360 0 0 {name=p6 lab=vdd}
C {iopin.sym} -300 -330 0 0 {name=p7 lab=vss}
C {ipin.sym} -300 -270 0 0 {name=p8 lab=en}
