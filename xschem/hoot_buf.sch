v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {input inverter 1u/0.5u: about 2 fF, light on a ring tap node} -60 -120 0 0 0.2 0.2 {}
T {output inverter 2u/1u: 20 fF in under 100 ps, tin_b and ck_b within 20 ps} 240 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=mid}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l5 lab=mid}
C {lab_pin.sym} -20 100 0 0 {name=l6 lab=in}
C {lab_pin.sym} 20 130 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 100 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=M3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 280 0 0 0 {name=l10 lab=mid}
C {lab_pin.sym} 320 30 0 0 {name=l11 lab=out}
C {lab_pin.sym} 320 0 0 0 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 100 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 70 0 0 {name=l13 lab=out}
C {lab_pin.sym} 280 100 0 0 {name=l14 lab=mid}
C {lab_pin.sym} 320 130 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 320 100 0 0 {name=l16 lab=vss}
C {ipin.sym} -200 -200 0 0 {name=p1 lab=in}
C {opin.sym} 500 -200 0 0 {name=p2 lab=out}
C {iopin.sym} -200 -260 0 0 {name=p3 lab=vdd}
C {iopin.sym} -200 -230 0 0 {name=p4 lab=vss}
