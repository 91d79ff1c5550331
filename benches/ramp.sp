HOOT ramp run
* 100 periods of a pulse-width ramp from 5 ns to 250 ns after two warm-up periods

* analog core, hand-written above the leaf cells
.include "$ROOT/spice/hoot_core.spice"
.param tr=200p

* supply and reference
vdd vdd 0 {vdd}
iref vdd iref 10u
rref vdd iref 1meg

* enable the core from the start
* The bias lines take 2.3 to 3 us to settle after en rises, which left the rings up to 2%
* off their frequency in the first periods of the ramp, so the run starts from the
* operating point instead (note: Bias settling in the first periods of the ramp).
ven en_src 0 {vdd}
ren en_src en 2k

* sample clock from 1 us, 2 MHz
vck ck_src 0 pulse(0 {vdd} 1u {tr} {tr} {250n-tr} 500n)
rck ck_src ck 500

* pulse-width input from the ramp table
atin %v([tin_src]) ramp_table
.model ramp_table filesource (file="$ROOT/tests/cases/ramp100.txt" amploffset=[0] amplscale=[{vdd}] timerelative=false amplstep=false)
rtin tin_src tin 500

* logic controls: reset released at 200 ns, tester off
vrst rst_src 0 pwl(0 0 200n 0 {200n+tr} {vdd})
rrst rst_src rst_n 2k
vtest test_src 0 0
rtest test_src test 2k
vhold hold_src 0 0
rhold hold_src hold_long 2k
vsclk sclk_src 0 0
rsclk sclk_src sclk 2k

* analog core and logic
xcore vdd 0 iref en tin ck test force1 force2 r1 r2 tin2 tin_b ck_b hoot_core
.model hoot_cosim_model d_cosim simulation="$ROOT/build/cosim/hoot_cosim.so" delay=10p
xlogic vdd 0 rst_n test hold_long sclk ck_b r1 r2 tin2 tin_b force1 force2 sdo
+ d1_0 d1_1 d1_2 d1_3 d1_4 d2_0 d2_1 d2_2 d2_3 d2_4 db1_0 db1_1 db1_2 db1_3 db1_4 ovr
+ hoot_logic_a

* start each ring with one edge at stage 0
.ic v(xcore.xrings.xring1_n0)=0 v(xcore.xrings.xring1_n1)={vdd} v(xcore.xrings.xring1_n2)=0 v(xcore.xrings.xring1_n3)={vdd} v(xcore.xrings.xring1_n4)=0 v(xcore.xrings.xring1_n5)={vdd}
+ v(xcore.xrings.xring1_n6)=0 v(xcore.xrings.xring1_n7)={vdd} v(xcore.xrings.xring1_n8)=0 v(xcore.xrings.xring1_n9)={vdd} v(xcore.xrings.xring1_n10)=0 v(xcore.xrings.xring1_n11)={vdd}
+ v(xcore.xrings.xring1_n12)=0 v(xcore.xrings.xring1_n13)={vdd} v(xcore.xrings.xring1_n14)=0 v(xcore.xrings.xring1_n15)={vdd} v(xcore.xrings.xring1_n16)=0
.ic v(xcore.xrings.xring2_n0)=0 v(xcore.xrings.xring2_n1)={vdd} v(xcore.xrings.xring2_n2)=0 v(xcore.xrings.xring2_n3)={vdd} v(xcore.xrings.xring2_n4)=0 v(xcore.xrings.xring2_n5)={vdd}
+ v(xcore.xrings.xring2_n6)=0 v(xcore.xrings.xring2_n7)={vdd} v(xcore.xrings.xring2_n8)=0 v(xcore.xrings.xring2_n9)={vdd} v(xcore.xrings.xring2_n10)=0 v(xcore.xrings.xring2_n11)={vdd}
+ v(xcore.xrings.xring2_n12)=0 v(xcore.xrings.xring2_n13)={vdd} v(xcore.xrings.xring2_n14)=0 v(xcore.xrings.xring2_n15)={vdd} v(xcore.xrings.xring2_n16)=0

* long-bench option set
* XSPICE lowers trtol to 1 when A devices are present, which more than doubles the
* time steps of the core. Gear stays: trap rings on the logic's input nodes and
* stopped with "Timestep too small" in more of the long runs.
* step cap 0.2 ns: PSP103 has no Newton limiting, so a step that carries a fast edge can
* throw an iterate tens to hundreds of volts past the rails; past a few hundred volts the
* model's exponentials overflow and the NaN that follows ends the run. The cap keeps the
* iterates within about 12 V of the rails for 17% more iterations
* (note timestep-at-ring-edge)
.option method=gear reltol=1e-3 xtrtol=7
.control
set num_threads=1
save v(r1) v(r2) v(tin2) v(tin_b) v(ck_b) v(vdd) i(vdd)
tran 0.2n 52.05u 0 0.2n

* analog power over the ramp, reference branch included
let supply_power = -v(vdd)*i(vdd)
meas tran power_avg avg supply_power from=2u to=52.05u
let analog_power_uw = power_avg*1e6
print analog_power_uw
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata convert.dat v(r1) v(r2) v(tin2) v(tin_b) v(ck_b)
eprvcd d1_0 d1_1 d1_2 d1_3 d1_4 d2_0 d2_1 d2_2 d2_3 d2_4 db1_0 db1_1 db1_2 db1_3 db1_4 ovr > convert.vcd
rusage all
.endc
.end
