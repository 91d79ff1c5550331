HOOT agree short run
* ring frequencies and path delays for the model, under the ramp's options

* analog core, hand-written above the leaf cells
.include "$ROOT/spice/hoot_core.spice"
.param tr=200p

* supply and reference
vdd vdd 0 {vdd}
iref vdd iref 10u
rref vdd iref 1meg

* pulse the clock once for its buffer's delays
vck ck_src 0 pwl(0 0 200n 0 {200n+tr} {vdd} 450n {vdd} {450n+tr} 0)
rck ck_src ck 500

* hold the input high (ring 1 slow, ring 2 fast), then low
vtin tin_src 0 pwl(0 {vdd} 1450n {vdd} {1450n+tr} 0 2000n 0 {2000n+tr} {vdd})
rtin tin_src tin 500

* logic controls: out of reset from the start, tester off
vrst rst_src 0 {vdd}
rrst rst_src rst_n 2k
vtest test_src 0 0
rtest test_src test 2k
vhold hold_src 0 0
rhold hold_src hold_long 2k
vsclk sclk_src 0 0
rsclk sclk_src sclk 2k

* analog core and logic
xcore vdd 0 iref rst_n tin ck test force1 force2 r1 r2 tin2 tin_b ck_b hoot_core
.model hoot_cosim_model d_cosim simulation="$ROOT/build/cosim/hoot_cosim.so" delay=10p
xlogic vdd 0 rst_n test hold_long sclk ck_b r1 r2 tin2 tin_b force1 force2 sdo
+ d1_0 d1_1 d1_2 d1_3 d1_4 d2_0 d2_1 d2_2 d2_3 d2_4 db1_0 db1_1 db1_2 db1_3 db1_4 ovr
+ hoot_logic_a

* start each ring with one edge at stage 0
* The operating point with every ring node set spares the 2.3 to 3 us that the bias lines
* take after a rise of en, but the running rings still move the mirror's gates by about
* 0.5 mV, and the frequencies settle to within 1e-3 only about 1 us after the start.
.ic v(xcore.xrings.xring1_n0)=0 v(xcore.xrings.xring1_n1)={vdd} v(xcore.xrings.xring1_n2)=0 v(xcore.xrings.xring1_n3)={vdd} v(xcore.xrings.xring1_n4)=0 v(xcore.xrings.xring1_n5)={vdd}
+ v(xcore.xrings.xring1_n6)=0 v(xcore.xrings.xring1_n7)={vdd} v(xcore.xrings.xring1_n8)=0 v(xcore.xrings.xring1_n9)={vdd} v(xcore.xrings.xring1_n10)=0 v(xcore.xrings.xring1_n11)={vdd}
+ v(xcore.xrings.xring1_n12)=0 v(xcore.xrings.xring1_n13)={vdd} v(xcore.xrings.xring1_n14)=0 v(xcore.xrings.xring1_n15)={vdd} v(xcore.xrings.xring1_n16)=0
.ic v(xcore.xrings.xring2_n0)=0 v(xcore.xrings.xring2_n1)={vdd} v(xcore.xrings.xring2_n2)=0 v(xcore.xrings.xring2_n3)={vdd} v(xcore.xrings.xring2_n4)=0 v(xcore.xrings.xring2_n5)={vdd}
+ v(xcore.xrings.xring2_n6)=0 v(xcore.xrings.xring2_n7)={vdd} v(xcore.xrings.xring2_n8)=0 v(xcore.xrings.xring2_n9)={vdd} v(xcore.xrings.xring2_n10)=0 v(xcore.xrings.xring2_n11)={vdd}
+ v(xcore.xrings.xring2_n12)=0 v(xcore.xrings.xring2_n13)={vdd} v(xcore.xrings.xring2_n14)=0 v(xcore.xrings.xring2_n15)={vdd} v(xcore.xrings.xring2_n16)=0

* long-bench option set, as in the ramp
* The frequencies must come from the ramp's own options, because reltol 1e-3 with
* xtrtol 7 runs the rings about 1.1% slower than the reltol 1e-4 of rings.
.option method=gear reltol=1e-3 xtrtol=7
.control
set num_threads=1
save v(tin) v(tin_b) v(ck) v(ck_b) v(r1) v(r2) v(tin2) v(xcore.fast1) v(xcore.fast2)
tran 0.2n 2050n 0 0.2n
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata agree_short.dat v(tin) v(tin_b) v(ck) v(ck_b) v(r1) v(r2) v(tin2) v(xcore.fast1) v(xcore.fast2)
rusage all
.endc
.end
