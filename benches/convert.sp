HOOT convert bench
* staircase of high times with 5 ns and 20 ns steps after a 1 us preamble

* analog core, hand-written above the leaf cells
.include "$ROOT/spice/hoot_core.spice"
.param tr=200p skew=0

* supply ramp and reference
vdd vdd 0 pwl(0 0 100n {vdd})
iref vdd iref 10u
rref vdd iref 1meg

* sample clock from 1 us, 2 MHz
vck ck_src 0 pulse(0 {vdd} 1u {tr} {tr} {250n-tr} 500n)
rck ck_src ck 500

* pulse-width input: two warm-up periods, then the staircase
vtin tin_src 0 pwl(0 0
+ {1000n+skew} 0 {1000n+skew+tr} {vdd} {1125n+skew} {vdd} {1125n+skew+tr} 0
+ {1500n+skew} 0 {1500n+skew+tr} {vdd} {1625n+skew} {vdd} {1625n+skew+tr} 0
+ {2000n+skew} 0 {2000n+skew+tr} {vdd} {2005n+skew} {vdd} {2005n+skew+tr} 0
+ {2500n+skew} 0 {2500n+skew+tr} {vdd} {2510n+skew} {vdd} {2510n+skew+tr} 0
+ {3000n+skew} 0 {3000n+skew+tr} {vdd} {3015n+skew} {vdd} {3015n+skew+tr} 0
+ {3500n+skew} 0 {3500n+skew+tr} {vdd} {3520n+skew} {vdd} {3520n+skew+tr} 0
+ {4000n+skew} 0 {4000n+skew+tr} {vdd} {4025n+skew} {vdd} {4025n+skew+tr} 0
+ {4500n+skew} 0 {4500n+skew+tr} {vdd} {4530n+skew} {vdd} {4530n+skew+tr} 0
+ {5000n+skew} 0 {5000n+skew+tr} {vdd} {5050n+skew} {vdd} {5050n+skew+tr} 0
+ {5500n+skew} 0 {5500n+skew+tr} {vdd} {5570n+skew} {vdd} {5570n+skew+tr} 0
+ {6000n+skew} 0 {6000n+skew+tr} {vdd} {6090n+skew} {vdd} {6090n+skew+tr} 0
+ {6500n+skew} 0 {6500n+skew+tr} {vdd} {6610n+skew} {vdd} {6610n+skew+tr} 0
+ {7000n+skew} 0 {7000n+skew+tr} {vdd} {7130n+skew} {vdd} {7130n+skew+tr} 0
+ {7500n+skew} 0 {7500n+skew+tr} {vdd} {7650n+skew} {vdd} {7650n+skew+tr} 0
+ {8000n+skew} 0 {8000n+skew+tr} {vdd} {8170n+skew} {vdd} {8170n+skew+tr} 0
+ {8500n+skew} 0 {8500n+skew+tr} {vdd} {8690n+skew} {vdd} {8690n+skew+tr} 0
+ {9000n+skew} 0 {9000n+skew+tr} {vdd} {9210n+skew} {vdd} {9210n+skew+tr} 0
+ {9500n+skew} 0 {9500n+skew+tr} {vdd} {9730n+skew} {vdd} {9730n+skew+tr} 0
+ {10000n+skew} 0 {10000n+skew+tr} {vdd} {10250n+skew} {vdd} {10250n+skew+tr} 0
+ {10500n+skew} 0 {10500n+skew+tr} {vdd} {10745n+skew} {vdd} {10745n+skew+tr} 0
+ {11000n+skew} 0 {11000n+skew+tr} {vdd} {11240n+skew} {vdd} {11240n+skew+tr} 0
+ {11500n+skew} 0 {11500n+skew+tr} {vdd} {11735n+skew} {vdd} {11735n+skew+tr} 0
+ {12000n+skew} 0 {12000n+skew+tr} {vdd} {12215n+skew} {vdd} {12215n+skew+tr} 0
+ {12500n+skew} 0 {12500n+skew+tr} {vdd} {12695n+skew} {vdd} {12695n+skew+tr} 0
+ {13000n+skew} 0 {13000n+skew+tr} {vdd} {13100n+skew} {vdd} {13100n+skew+tr} 0
+ {13500n+skew} 0 {13500n+skew+tr} {vdd} {13505n+skew} {vdd} {13505n+skew+tr} 0)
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
save v(r1) v(r2) v(tin2) v(tin_b) v(ck_b) v(vdd) i(vdd)
tran 0.2n 14.05u 0 0.2n uic

* analog power over the staircase, reference branch included
let supply_power = -v(vdd)*i(vdd)
meas tran power_avg avg supply_power from=2u to=14u
let analog_power_uw = power_avg*1e6
print analog_power_uw
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata convert.dat v(r1) v(r2) v(tin2) v(tin_b) v(ck_b)
eprvcd d1_0 d1_1 d1_2 d1_3 d1_4 d2_0 d2_1 d2_2 d2_3 d2_4 db1_0 db1_1 db1_2 db1_3 db1_4 ovr > convert.vcd
.endc
.end
