* HOOT rings: frequencies of both rings in both states

* analog core, hand-written above the leaf cells
.include "$ROOT/spice/hoot_core.spice"

* supply and reference
vsup vdd 0 {vdd}
iref_src vdd iref 10u
rref vdd iref 1meg

* core in tester mode, ring states forced
xcore vdd 0 iref vdd tin ck test force1 force2 r1 r2 tin2 tin_b ck_b hoot_core
vtest test_src 0 {vdd}
rtest test_src test 1k
vtin tin_src 0 0
rtin tin_src tin 1k
vck ck_src 0 0
rck ck_src ck 1k

* ring 1 slow then fast, ring 2 fast then slow
vforce1 force1_src 0 pwl(0 {vdd} 580n {vdd} 580.2n 0)
rforce1 force1_src force1 1k
vforce2 force2_src 0 pwl(0 0 580n 0 580.2n {vdd})
rforce2 force2_src force2 1k

* start each ring with one edge at stage 0
* Every ring node is set: with one node held, the core's operating point fails at ss_cold.
* The drawn pair is extracted flat, so its nodes are named xring1_n0 and so on.
.ic v(xcore.xrings.xring1_n0)=0 v(xcore.xrings.xring1_n1)={vdd} v(xcore.xrings.xring1_n2)=0 v(xcore.xrings.xring1_n3)={vdd} v(xcore.xrings.xring1_n4)=0 v(xcore.xrings.xring1_n5)={vdd}
+ v(xcore.xrings.xring1_n6)=0 v(xcore.xrings.xring1_n7)={vdd} v(xcore.xrings.xring1_n8)=0 v(xcore.xrings.xring1_n9)={vdd} v(xcore.xrings.xring1_n10)=0 v(xcore.xrings.xring1_n11)={vdd}
+ v(xcore.xrings.xring1_n12)=0 v(xcore.xrings.xring1_n13)={vdd} v(xcore.xrings.xring1_n14)=0 v(xcore.xrings.xring1_n15)={vdd} v(xcore.xrings.xring1_n16)=0
.ic v(xcore.xrings.xring2_n0)=0 v(xcore.xrings.xring2_n1)={vdd} v(xcore.xrings.xring2_n2)=0 v(xcore.xrings.xring2_n3)={vdd} v(xcore.xrings.xring2_n4)=0 v(xcore.xrings.xring2_n5)={vdd}
+ v(xcore.xrings.xring2_n6)=0 v(xcore.xrings.xring2_n7)={vdd} v(xcore.xrings.xring2_n8)=0 v(xcore.xrings.xring2_n9)={vdd} v(xcore.xrings.xring2_n10)=0 v(xcore.xrings.xring2_n11)={vdd}
+ v(xcore.xrings.xring2_n12)=0 v(xcore.xrings.xring2_n13)={vdd} v(xcore.xrings.xring2_n14)=0 v(xcore.xrings.xring2_n15)={vdd} v(xcore.xrings.xring2_n16)=0

* frequency option set: reltol 1e-4 from the header, trap for two thirds of gear's cost
.option method=trap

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
