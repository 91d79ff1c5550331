HOOT logic d_cosim tester-mode smoke test

* Each ring is a switch between two pulse sources, set by its force output.
* Ring 1 rises at 7.05 ns + k 52 ns when slow and 3.05 ns + k 34 ns when fast,
* ring 2 at 3.05 ns + k 55 ns and 3.05 ns + k 39 ns. The ck_b falling edges
* come at 250.05 ns + k 500 ns, and test rises at 600 ns, so the slow window
* runs from 2250 ns to 10250 ns and the fast one from 10750 ns to 18750 ns.
* Counted by hand, ring 1 has 153 rising edges in the slow window (2291.05 ns
* to 10199.05 ns) and 235 in the fast one (10781.05 ns to 18737.05 ns), and
* ring 2 has 146 (2258.05 ns to 10233.05 ns) and 205 (10767.05 ns to
* 18723.05 ns). Done comes at 18750 ns, sclk starts at 20000 ns, and bit j
* (MSB of N_S1 first) is read 20 ns after rising edge 3 + j.

.param vdd=1.2
.include ../../build/cosim/hoot_cosim_model.spice
.include ../../spice/hoot_logic.spice

vdd vdd 0 {vdd}

* Drive the inputs through a source resistance
vrst_n rst_n_s 0 pwl(0 0 100n 0 100.1n {vdd})
vtest test_s 0 pwl(0 0 599.95n 0 600.05n {vdd})
vhold_long hold_long_s 0 0
vsclk sclk_s 0 pulse(0 {vdd} 20000n 100p 100p 19.9n 40n)
vck ck_s 0 pulse(0 {vdd} 0 100p 100p 249.9n 500n)
vtin tin_s 0 0
vtin2 tin2_s 0 0
rrst_n rst_n_s rst_n 1k
rtest test_s test 1k
rhold_long hold_long_s hold_long 1k
rsclk sclk_s sclk 1k
rck ck_s ck_b 1k
rtin tin_s tin_b 1k
rtin2 tin2_s tin2 1k

* Switch each ring between its slow and fast source
vr1_slow r1_slow 0 pulse(0 {vdd} 7n 100p 100p 25.9n 52n)
vr1_fast r1_fast 0 pulse(0 {vdd} 3n 100p 100p 16.9n 34n)
vr2_slow r2_slow 0 pulse(0 {vdd} 3n 100p 100p 27.4n 55n)
vr2_fast r2_fast 0 pulse(0 {vdd} 3n 100p 100p 19.4n 39n)
br1 r1_s 0 v = v(force1) > {vdd/2} ? v(r1_slow) : v(r1_fast)
br2 r2_s 0 v = v(force2) > {vdd/2} ? v(r2_slow) : v(r2_fast)
rr1 r1_s r1 1k
rr2 r2_s r2 1k

* Load the force outputs like the ring drivers
cforce1 force1 0 5f
cforce2 force2 0 5f
csdo sdo 0 5f

* Logic under test
xlogic vdd 0 rst_n test hold_long sclk ck_b r1 r2 tin2 tin_b force1 force2 sdo
+ d1_0 d1_1 d1_2 d1_3 d1_4 d2_0 d2_1 d2_2 d2_3 d2_4 db1_0 db1_1 db1_2 db1_3 db1_4
+ ovr hoot_logic_a

.control
set num_threads=1
option noinit
tran 100p 22400n
let passed = 0
let failed = 0

* Check the force timeline
compose force_ns values 500 1700 1800 10200 10300 19000
compose force_want values 0 0 1 1 0 0
let index = 0
repeat 6
  let t_ns = force_ns[index]
  let at = t_ns * 1e-9
  let got1 = -1
  let got2 = -1
  meas tran got1 find v(force1) at=$&at
  meas tran got2 find v(force2) at=$&at
  let want = force_want[index] * 1.2
  if abs(got1 - want) < 0.1 & abs(got2 - want) < 0.1
    let passed = passed + 1
    echo "tester: force at $&t_ns ns is $&got1 V and $&got2 V, ok"
  else
    let failed = failed + 1
    echo "tester: force at $&t_ns ns is $&got1 V and $&got2 V, want $&want V"
  end
  let index = index + 1
end

* Read the 56 bits and rebuild the four counts
let counts = vector(4) * 0
let index = 0
repeat 56
  let at = (20000 + 40 * (2 + index) + 20) * 1e-9
  let got = -1
  meas tran got find v(sdo) at=$&at
  let word = floor(index / 14)
  let high = got gt 0.6
  let counts[$&word] = 2 * counts[$&word] + high
  let index = index + 1
end

compose want_counts values 153 235 146 205
let index = 0
repeat 4
  let got = counts[index]
  let want = want_counts[index]
  if got = want
    let passed = passed + 1
    echo "tester: count $&index shifted out as $&got, ok"
  else
    let failed = failed + 1
    echo "tester: count $&index shifted out as $&got, want $&want"
  end
  let index = index + 1
end

echo "$&passed passed, $&failed failed"
if failed > 0
  quit 1
end
quit 0
.endc

.end
