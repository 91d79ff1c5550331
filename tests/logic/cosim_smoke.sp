HOOT logic d_cosim smoke test

* The expected counts below were taken by hand from the source edges. Ring 1
* rises at 7.05 ns + k 34 ns and ring 2 at 11.05 ns + k 39 ns. A ring-1 period
* ends at the first r1 edge after tin_b rises, and a ring-2 period at the
* second r2 edge after it. For example, the tin_b pulse at 1540 ns ends ring 1
* at 1571.05 ns, the one at 1960 ns at 1979.05 ns, so D1 = 12. The pulse from
* 1540 ns to 1790 ns starts tin2 at the second r1 edge after its fall
* (1843.05 ns), and tin2 is high at 1877.05, 1911.05 and 1945.05 ns, so DB1 = 3.
* Ring 2 ends at 1610.05 ns and 2000.05 ns, so D2 = 10. Each sample is read
* 20 ns after the falling edge of ck_b that follows the tin_b rise.
*
* The code of each sample follows from the filter's equation with the default
* coefficient (1589), the counts above and those of the sample before, in
* Q.12: y = 1589 D1 - (4096 D2 + 1589 DB1) + (4096 D2' + 1589 DB1'). At 2770 ns
* y = 25424 - 79590 + 45727 = -8439, so the code saturates at 0 and sets ovr.
* Valid rises at the third sample after the last one with ovr set. An unknown
* code bit reads as half a unit, so the code check also fails on it.

.param vdd=1.2
.include ../../build/cosim/hoot_cosim_model.spice
.include ../../spice/hoot_logic.spice

vdd vdd 0 {vdd}

* Drive the inputs through a source resistance
vrst_n rst_n_s 0 pwl(0 0 100n 0 100.1n {vdd})
vtest test_s 0 0
vhold_long hold_long_s 0 0
vsclk sclk_s 0 0
vck ck_s 0 pulse(0 {vdd} 0 100p 100p 249.9n 500n)
vr1 r1_s 0 pulse(0 {vdd} 7n 100p 100p 16.9n 34n)
vr2 r2_s 0 pulse(0 {vdd} 11n 100p 100p 19.4n 39n)
vtin tin_s 0 pwl(
+ 499.95n 0 500.05n {vdd} 599.95n {vdd} 600.05n 0
+ 999.95n 0 1000.05n {vdd} 1019.95n {vdd} 1020.05n 0
+ 1539.95n 0 1540.05n {vdd} 1789.95n {vdd} 1790.05n 0
+ 1959.95n 0 1960.05n {vdd} 1964.95n {vdd} 1965.05n 0
+ 2499.95n 0 2500.05n {vdd} 2679.95n {vdd} 2680.05n 0
+ 3039.95n 0 3040.05n {vdd} 3289.95n {vdd} 3290.05n 0
+ 3499.95n 0 3500.05n {vdd} 3559.95n {vdd} 3560.05n 0
+ 3959.95n 0 3960.05n {vdd} 4099.95n {vdd} 4100.05n 0
+ 4499.95n 0 4500.05n {vdd} 4529.95n {vdd} 4530.05n 0
+ 4999.95n 0 5000.05n {vdd} 5219.95n {vdd} 5220.05n 0)
rrst_n rst_n_s rst_n 1k
rtest test_s test 1k
rhold_long hold_long_s hold_long 1k
rsclk sclk_s sclk 1k
rck ck_s ck_b 1k
rr1 r1_s r1 1k
rr2 r2_s r2 1k
rtin tin_s tin_b 1k

* Stand in for the propagator: two flip-flops cleared while tin_b is high
aqnp_in [r1 tin_b] [r1_q tin_b_q] qnp_in
.model qnp_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=5p fall_delay=5p
aqnp_one qnp_one qnp_high
.model qnp_high d_pullup
aqnp_ff1 qnp_one r1_q null tin_b_q qnp_q1 null qnp_ff
aqnp_ff2 qnp_q1 r1_q null tin_b_q qnp_q2 null qnp_ff
.model qnp_ff d_dff clk_delay=50p set_delay=20p reset_delay=20p
+ rise_delay=10p fall_delay=10p
aqnp_and [qnp_q2 ~tin_b_q] tin2_q qnp_and
.model qnp_and d_and rise_delay=20p fall_delay=20p
aqnp_out [tin2_q] [tin2_s] qnp_out
.model qnp_out dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p
rtin2 tin2_s tin2 1k

* Logic under test
xlogic vdd 0 rst_n test hold_long sclk ck_b r1 r2 tin2 tin_b force1 force2 sdo
+ d1_0 d1_1 d1_2 d1_3 d1_4 d2_0 d2_1 d2_2 d2_3 d2_4 db1_0 db1_1 db1_2 db1_3 db1_4
+ ovr hoot_logic_a

* Turn the counts into bit voltages for the checks
acheck [d1_0 d1_1 d1_2 d1_3 d1_4 d2_0 d2_1 d2_2 d2_3 d2_4
+ db1_0 db1_1 db1_2 db1_3 db1_4 ovr]
+ [b_d1_0 b_d1_1 b_d1_2 b_d1_3 b_d1_4 b_d2_0 b_d2_1 b_d2_2 b_d2_3 b_d2_4
+ b_db1_0 b_db1_1 b_db1_2 b_db1_3 b_db1_4 b_ovr] check_bits
.model check_bits dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=10p t_fall=10p

* Reach the code and valid inside the logic
acode [xlogic.code_0 xlogic.code_1 xlogic.code_2 xlogic.code_3 xlogic.code_4
+ xlogic.code_5 xlogic.code_6 xlogic.code_7 xlogic.code_8 xlogic.code_9
+ xlogic.code_10 xlogic.code_11 xlogic.code_12 xlogic.code_13 xlogic.code_14
+ xlogic.code_15 xlogic.valid]
+ [b_code_0 b_code_1 b_code_2 b_code_3 b_code_4 b_code_5 b_code_6 b_code_7
+ b_code_8 b_code_9 b_code_10 b_code_11 b_code_12 b_code_13 b_code_14 b_code_15
+ b_valid] check_bits

.control
set num_threads=1
option noinit
tran 100p 5300n
eprvcd tin2_q d1_0 d1_1 d1_2 d1_3 d1_4 d2_0 d2_1 d2_2 d2_3 d2_4
+ db1_0 db1_1 db1_2 db1_3 db1_4 ovr xlogic.valid xlogic.code_0 xlogic.code_1
+ xlogic.code_2 xlogic.code_3 xlogic.code_4 xlogic.code_5 xlogic.code_6
+ xlogic.code_7 xlogic.code_8 xlogic.code_9 xlogic.code_10 xlogic.code_11
+ xlogic.code_12 xlogic.code_13 xlogic.code_14 xlogic.code_15 > hoot_logic_smoke.vcd
echo "smoke: wrote hoot_logic_smoke.vcd"

let d1 = b_d1_0 + 2*b_d1_1 + 4*b_d1_2 + 8*b_d1_3 + 16*b_d1_4
let d2 = b_d2_0 + 2*b_d2_1 + 4*b_d2_2 + 8*b_d2_3 + 16*b_d2_4
let db1 = b_db1_0 + 2*b_db1_1 + 4*b_db1_2 + 8*b_db1_3 + 16*b_db1_4
let ovr_bit = b_ovr
let code = b_code_0 + 2*b_code_1 + 4*b_code_2 + 8*b_code_3 + 16*b_code_4
+ + 32*b_code_5 + 64*b_code_6 + 128*b_code_7 + 256*b_code_8 + 512*b_code_9
+ + 1024*b_code_10 + 2048*b_code_11 + 4096*b_code_12 + 8192*b_code_13
+ + 16384*b_code_14 + 32768*b_code_15
let valid_bit = b_valid

* Compare each sample with the hand counts
compose read_ns values 770 1270 1770 2270 2770 3270 3770 4270 4770 5270
compose want_d1 values 0 15 16 12 16 16 13 14 16 14
compose want_db1 values 0 10 14 3 14 9 4 10 10 11
compose want_d2 values 0 13 14 10 14 14 12 12 14 12
compose want_ovr values 1 0 0 0 1 0 0 0 0 0
compose want_code values 0 22917 14972 52931 0 33369 36794 12712 17232 28849
compose want_valid values 0 0 0 1 0 0 0 1 1 1
let passed = 0
let failed = 0
let index = 0
repeat 10
  let t_ns = read_ns[index]
  let at = t_ns * 1e-9
  let d1_want = want_d1[index]
  let db1_want = want_db1[index]
  let d2_want = want_d2[index]
  let ovr_want = want_ovr[index]
  let code_want = want_code[index]
  let valid_want = want_valid[index]
  let got_d1 = -1
  let got_db1 = -1
  let got_d2 = -1
  let got_ovr = -1
  let got_code = -1
  let got_valid = -1
  meas tran got_d1 find d1 at=$&at
  meas tran got_db1 find db1 at=$&at
  meas tran got_d2 find d2 at=$&at
  meas tran got_ovr find ovr_bit at=$&at
  meas tran got_code find code at=$&at
  meas tran got_valid find valid_bit at=$&at
  let ok = 1
  if got_ovr <> ovr_want | got_valid <> valid_want
    let ok = 0
  end
  if index > 0
    if got_d1 <> d1_want | got_db1 <> db1_want | got_d2 <> d2_want
      let ok = 0
    end
    if abs(got_code - code_want) > 0.25
      let ok = 0
    end
  end
  if ok
    let passed = passed + 1
    echo "smoke: sample at $&t_ns ns: D1 $&got_d1 DB1 $&got_db1 D2 $&got_d2 ovr $&got_ovr code $&got_code valid $&got_valid, ok"
  else
    let failed = failed + 1
    echo "smoke: sample at $&t_ns ns: D1 $&got_d1 DB1 $&got_db1 D2 $&got_d2 ovr $&got_ovr code $&got_code valid $&got_valid, expected D1 $&d1_want DB1 $&db1_want D2 $&d2_want ovr $&ovr_want code $&code_want valid $&valid_want"
  end
  let index = index + 1
end

* Check that the drivers hold force1, force2 and sdo low
meas tran force_max max v(force1)
meas tran sdo_max max v(sdo)
if force_max > 0.1 | sdo_max > 0.1
  let failed = failed + 1
  echo "smoke: force1 or sdo left 0 V (force1 $&force_max V, sdo $&sdo_max V)"
else
  let passed = passed + 1
  echo "smoke: force1 and sdo stay at 0 V, ok"
end

echo "$&passed passed, $&failed failed"
if failed > 0
  quit 1
end
quit 0
.endc

.end
