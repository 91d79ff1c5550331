* HOOT start-up: supply ramp to the first full-swing cycle of both rings

* supply ramp and reference
vsup vdd 0 pwl(0 0 100n {vdd})
iref_src vdd iref 10u
rref vdd iref 1meg

* core in normal mode, input and clock low
xcore vdd 0 iref vdd tin ck test force1 force2 r1 r2 tin2 tin_b ck_b hoot_core
vlow low 0 0
rtest low test 1k
rtin low tin 1k
rck low ck 1k
rforce1 low force1 1k
rforce2 low force2 1k

.tran 1n 1250n uic

* first full-swing cycle: the second rise above 90% after the ramp or the first fall below 10%, whichever is later
.meas tran r1_low when v(r1)='0.1*vdd' fall=1 from=100n
.meas tran r1_full when v(r1)='0.9*vdd' rise=2 from=100n
.meas tran r2_low when v(r2)='0.1*vdd' fall=1 from=100n
.meas tran r2_full when v(r2)='0.9*vdd' rise=2 from=100n
.meas tran start_ns param='(max(max(r1_full, r1_low), max(r2_full, r2_low)) - 100n)*1e9'

* frequency over three periods after the first full-swing cycle
.meas tran a1 when v(r1)='vdd/2' rise=3 from=100n
.meas tran b1 when v(r1)='vdd/2' rise=6 from=100n
.meas tran a2 when v(r2)='vdd/2' rise=3 from=100n
.meas tran b2 when v(r2)='vdd/2' rise=6 from=100n
.meas tran start_f1_mhz param='3/(b1-a1)/1e6'
.meas tran start_f2_mhz param='3/(b2-a2)/1e6'

.save v(r1) v(r2)

.end
