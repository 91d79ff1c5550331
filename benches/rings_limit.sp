* HOOT inverter-limited rings: starving sources bypassed

* supply
vsup vdd 0 {vdd}

* both legs on, gates at the rails, hold devices off
xinv vdd 0 vdd 0 0 vdd inv_r1 vdd 0 vdd 0 0 vdd inv_r2 vdd 0 hoot_rings

* start each ring with one edge at stage 0
.ic v(xinv.xring1.n0)=0 v(xinv.xring1.n1)={vdd} v(xinv.xring1.n2)=0 v(xinv.xring1.n3)={vdd} v(xinv.xring1.n4)=0 v(xinv.xring1.n5)={vdd}
+ v(xinv.xring1.n6)=0 v(xinv.xring1.n7)={vdd} v(xinv.xring1.n8)=0 v(xinv.xring1.n9)={vdd} v(xinv.xring1.n10)=0 v(xinv.xring1.n11)={vdd}
+ v(xinv.xring1.n12)=0 v(xinv.xring1.n13)={vdd} v(xinv.xring1.n14)=0 v(xinv.xring1.n15)={vdd} v(xinv.xring1.n16)=0
.ic v(xinv.xring2.n0)=0 v(xinv.xring2.n1)={vdd} v(xinv.xring2.n2)=0 v(xinv.xring2.n3)={vdd} v(xinv.xring2.n4)=0 v(xinv.xring2.n5)={vdd}
+ v(xinv.xring2.n6)=0 v(xinv.xring2.n7)={vdd} v(xinv.xring2.n8)=0 v(xinv.xring2.n9)={vdd} v(xinv.xring2.n10)=0 v(xinv.xring2.n11)={vdd}
+ v(xinv.xring2.n12)=0 v(xinv.xring2.n13)={vdd} v(xinv.xring2.n14)=0 v(xinv.xring2.n15)={vdd} v(xinv.xring2.n16)=0

.tran 1n 200n

* edges after the first few periods
.meas tran i1a when v(inv_r1)='vdd/2' rise=1 from=30n
.meas tran i1b when v(inv_r1)='vdd/2' rise=2 from=30n
.meas tran i1z when v(inv_r1)='vdd/2' rise=last from=30n to=190n
.meas tran i2a when v(inv_r2)='vdd/2' rise=1 from=30n
.meas tran i2b when v(inv_r2)='vdd/2' rise=2 from=30n
.meas tran i2z when v(inv_r2)='vdd/2' rise=last from=30n to=190n

* frequencies over whole periods
.meas tran f_inv1_mhz param='floor((i1z-i1a)/(i1b-i1a)+0.5)/(i1z-i1a)/1e6'
.meas tran f_inv2_mhz param='floor((i2z-i2a)/(i2b-i2a)+0.5)/(i2z-i2a)/1e6'
.meas tran f_inv_mhz param='min(f_inv1_mhz, f_inv2_mhz)'

.save v(inv_r1) v(inv_r2)

.end
