* HOOT drawn ring pair: frequencies of both rings in both states

.option method=gear reltol=1e-4

* supply and reference
vsup vdd 0 {vdd}
iref_src vdd iref 10u
rref vdd iref 1meg

* Stand-in for the bias bank, so that the lines follow the corner: its diode branches,
* line resistors and MOS decoupling, sized as in hoot_bias
xdiode_n iref iref 0 0 sg13_lv_nmos w=21.9u l=40u ng=3
xmirror_n vbp_ref iref 0 0 sg13_lv_nmos w=21.9u l=40u ng=3
xdiode_p vbp_ref vbp_ref vdd vdd sg13_lv_pmos w=100u l=20u ng=10
rvbn1 iref vbn1 15k
rvbn2 iref vbn2 15k
rvbp1 vbp_ref vbp1 7k
rvbp2 vbp_ref vbp2 7k
xdecap_n1 0 vbn1 0 0 sg13_lv_nmos w=20u l=10u ng=2
xdecap_n2 0 vbn2 0 0 sg13_lv_nmos w=20u l=10u ng=2
xdecap_p1 vdd vbp1 vdd vdd sg13_lv_pmos w=40u l=10u ng=4
xdecap_p2 vdd vbp2 vdd vdd sg13_lv_pmos w=40u l=10u ng=4

* Stand-in for the state drivers: 200 ps edges behind each output's resistance in
* hoot_drive at tt (500 Ohm for the 4 um PMOS of the last stage, the larger of its two,
* and 2.4 and 3.1 kOhm for the hold inverters). Ring 1 runs slow and then fast, ring 2
* fast and then slow.
vfast1 fast1_src 0 pwl(0 0 580n 0 580.2n {vdd})
vfast1_b fast1_b_src 0 pwl(0 {vdd} 580n {vdd} 580.2n 0)
vfast2 fast2_src 0 pwl(0 {vdd} 580n {vdd} 580.2n 0)
vfast2_b fast2_b_src 0 pwl(0 0 580n 0 580.2n {vdd})
rfast1 fast1_src fast1 500
rfast1_b fast1_b_src fast1_b 500
rfast2 fast2_src fast2 500
rfast2_b fast2_b_src fast2_b 500
vhold1 hold1_src 0 0
vhold1_b hold1_b_src 0 {vdd}
vhold2 hold2_src 0 0
vhold2_b hold2_b_src 0 {vdd}
rhold1 hold1_src hold1 2.4k
rhold1_b hold1_b_src hold1_b 3.1k
rhold2 hold2_src hold2 2.4k
rhold2_b hold2_b_src hold2_b 3.1k

* the pair, with the taps' wire to the propagator and the logic
xdut vbn1 vbp1 fast1 fast1_b hold1 hold1_b r1 vbn2 vbp2 fast2 fast2_b hold2 hold2_b r2 vdd 0 hoot_rings
cr1 r1 0 5f
cr2 r2 0 5f

* start each ring with one edge at stage 0
.ic v(xdut.xring1.n0)=0 v(xdut.xring1.n1)={vdd} v(xdut.xring1.n2)=0 v(xdut.xring1.n3)={vdd} v(xdut.xring1.n4)=0 v(xdut.xring1.n5)={vdd}
+ v(xdut.xring1.n6)=0 v(xdut.xring1.n7)={vdd} v(xdut.xring1.n8)=0 v(xdut.xring1.n9)={vdd} v(xdut.xring1.n10)=0 v(xdut.xring1.n11)={vdd}
+ v(xdut.xring1.n12)=0 v(xdut.xring1.n13)={vdd} v(xdut.xring1.n14)=0 v(xdut.xring1.n15)={vdd} v(xdut.xring1.n16)=0
.ic v(xdut.xring2.n0)=0 v(xdut.xring2.n1)={vdd} v(xdut.xring2.n2)=0 v(xdut.xring2.n3)={vdd} v(xdut.xring2.n4)=0 v(xdut.xring2.n5)={vdd}
+ v(xdut.xring2.n6)=0 v(xdut.xring2.n7)={vdd} v(xdut.xring2.n8)=0 v(xdut.xring2.n9)={vdd} v(xdut.xring2.n10)=0 v(xdut.xring2.n11)={vdd}
+ v(xdut.xring2.n12)=0 v(xdut.xring2.n13)={vdd} v(xdut.xring2.n14)=0 v(xdut.xring2.n15)={vdd} v(xdut.xring2.n16)=0

.tran 1n 1160n

* phase 1: ring 1 slow, ring 2 fast
.meas tran s1a when v(r1)='vdd/2' rise=1 from=60n
.meas tran s1b when v(r1)='vdd/2' rise=2 from=60n
.meas tran s1z when v(r1)='vdd/2' rise=last from=60n to=560n
.meas tran f2a when v(r2)='vdd/2' rise=1 from=60n
.meas tran f2b when v(r2)='vdd/2' rise=2 from=60n
.meas tran f2z when v(r2)='vdd/2' rise=last from=60n to=560n

* phase 2: ring 1 fast, ring 2 slow
.meas tran f1a when v(r1)='vdd/2' rise=1 from=660n
.meas tran f1b when v(r1)='vdd/2' rise=2 from=660n
.meas tran f1z when v(r1)='vdd/2' rise=last from=660n to=1160n
.meas tran s2a when v(r2)='vdd/2' rise=1 from=660n
.meas tran s2b when v(r2)='vdd/2' rise=2 from=660n
.meas tran s2z when v(r2)='vdd/2' rise=last from=660n to=1160n

* frequencies over whole periods between the first and last edge
.meas tran f_slow1_mhz param='floor((s1z-s1a)/(s1b-s1a)+0.5)/(s1z-s1a)/1e6'
.meas tran f_fast1_mhz param='floor((f1z-f1a)/(f1b-f1a)+0.5)/(f1z-f1a)/1e6'
.meas tran f_slow2_mhz param='floor((s2z-s2a)/(s2b-s2a)+0.5)/(s2z-s2a)/1e6'
.meas tran f_fast2_mhz param='floor((f2z-f2a)/(f2b-f2a)+0.5)/(f2z-f2a)/1e6'

* figures
.meas tran f_min_mhz param='min(min(f_slow1_mhz, f_slow2_mhz), min(f_fast1_mhz, f_fast2_mhz))'
.meas tran ratio_min param='min(f_fast1_mhz/f_slow1_mhz, f_fast2_mhz/f_slow2_mhz)'

.save v(r1) v(r2)

.end
