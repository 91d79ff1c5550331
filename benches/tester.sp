HOOT tester bench
* tester mode with the 16-period hold, counts shifted out on sdo

* analog core, hand-written above the leaf cells
.include "$ROOT/spice/hoot_core.spice"
.param tr=200p

* supply ramp and reference
vdd vdd 0 pwl(0 0 100n {vdd})
iref vdd iref 10u
rref vdd iref 1meg

* sample clock from 0.5 us, once the rings run; input held low
vck ck_src 0 pulse(0 {vdd} 0.5u {tr} {tr} {250n-tr} 500n)
rck ck_src ck 500
vtin tin_src 0 0
rtin tin_src tin 500

* logic controls: reset released at 200 ns, tester on, short hold
vrst rst_src 0 pwl(0 0 200n 0 {200n+tr} {vdd})
rrst rst_src rst_n 2k
vtest test_src 0 pwl(0 0 300n 0 {300n+tr} {vdd})
rtest test_src test 2k
vhold hold_src 0 0
rhold hold_src hold_long 2k

* shift clock at 25 MHz from 250 ns after the hold ends (18.75 us)
vsclk sclk_src 0 pulse(0 {vdd} 19u {tr} {tr} {20n-tr} 40n)
rsclk sclk_src sclk 2k

* analog core and logic
xcore vdd 0 iref rst_n tin ck test force1 force2 r1 r2 tin2 tin_b ck_b hoot_core
.model hoot_cosim_model d_cosim simulation="$ROOT/build/cosim/hoot_cosim.so" delay=10p
xlogic vdd 0 rst_n test hold_long sclk ck_b r1 r2 tin2 tin_b force1 force2 sdo
+ d1_0 d1_1 d1_2 d1_3 d1_4 d2_0 d2_1 d2_2 d2_3 d2_4 db1_0 db1_1 db1_2 db1_3 db1_4 ovr
+ hoot_logic_a

* long-bench option set
* XSPICE lowers trtol to 1 when A devices are present, which more than doubles the
* time steps of the core. Gear stays: trap rings on the logic's input nodes and
* stopped with "Timestep too small" in more of the long runs.
* Sparse, ngspice's default solver
* step cap 0.2 ns: PSP103 has no Newton limiting, so a step that carries a fast edge can
* throw an iterate tens to hundreds of volts past the rails; past a few hundred volts the
* model's exponentials overflow and the NaN that follows ends the run. The cap keeps the
* iterates within about 12 V of the rails for 17% more iterations
* (note timestep-at-ring-edge)
.option method=gear reltol=1e-3 xtrtol=7
.control
set num_threads=1
save v(r1) v(r2) v(ck_b) v(sclk) v(sdo) v(force1) v(force2)
tran 0.2n 21.4u 0 0.2n uic
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata tester.dat v(r1) v(r2) v(ck_b) v(sclk) v(sdo) v(force1) v(force2)
.endc
.end
