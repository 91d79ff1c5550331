HOOT ring noise
* A .noise estimate, since ngspice transient is noiseless: one edge's jitter^2 = S_i C (vdd/2) / (2 I^3), the kT/C
* form of the FSO paper's equations 5 to 8 with the measured current noise S_i, node capacitance C and current I.
* Each state is scaled by the ring's own frequency, taken from a short transient of a ring on the same bank.

* feed the bias bank
vsup vdd 0 {vdd}
iref_src vdd iref dc 10u ac 1
rref vdd iref 1meg
xbias iref vdd vbn1 vbp1 vbn2 vbp2 vdd 0 hoot_bias

* The ring for the frequencies and the held stages for .noise are never simulated together,
* so each analysis pays only for its own devices.
.param phase=0

.if (phase == 0)

* Time a ring on the bank's second lines. It starts when en rises, runs fast, then slow.
ven_ring ring_en_src 0 pwl(0 0 1n 0 1.1n {vdd})
ren_ring ring_en_src en_ring 1k
vring_state ring_state_src 0 pwl(0 0 190n 0 190.1n {vdd})
rring_state ring_state_src ring_state 1k
vring_low ring_low_src 0 0
rring_low ring_low_src low 1k
xdrive_ring ring_state low low en_ring ring_fast ring_fast_b ring_hold ring_hold_b vdd 0 hoot_drive
xring vbn2 vbp2 ring_fast ring_fast_b ring_hold ring_hold_b ring_tap vdd 0 hoot_ring
* tap wire and logic input, estimated
cw_tap ring_tap 0 5f

.else

* select the state of the held stages (0 fast, vdd slow)
vstate state_src 0 0
rstate state_src state 1k
vtie_low low_src 0 0
rtie_low low_src low 1k
rtie_high vdd high 1k
xdrive state low low vdd fast fast_b hold hold_b vdd 0 hoot_drive

* hold a rising edge at mid-swing, next output still high
xprev_r high in_r vbn1 vbp1 fast fast_b 0 vdd vdd 0 hoot_stage
xdut_r in_r node_r vbn1 vbp1 fast fast_b 0 vdd vdd 0 hoot_stage
xnext_r node_r next_r vbn1 vbp1 fast fast_b 0 vdd vdd 0 hoot_stage
vnode_r node_r 0 dc {vdd/2} ac 0
vnext_r next_r 0 {vdd}

* hold a falling edge at mid-swing
xprev_f low in_f vbn1 vbp1 fast fast_b 0 vdd vdd 0 hoot_stage
xdut_f in_f node_f vbn1 vbp1 fast fast_b 0 vdd vdd 0 hoot_stage
xnext_f node_f next_f vbn1 vbp1 fast fast_b 0 vdd vdd 0 hoot_stage
vnode_f node_f 0 dc {vdd/2} ac 0
vnext_f next_f 0 0

* sense the edge currents as voltages
hsense_r sense_r 0 vnode_r 1
hsense_f sense_f 0 vnode_f 1

* Draw one ring's stages twice, once for each edge, so that each sum covers 17 starving devices.
* The doubled gate load moves only the lines' pole, which stays far above 20 kHz.
xload_n0 high load_n vbn1 vbp1 fast fast_b 0 vdd vdd 0 hoot_stage
xload_n1 high load_n vbn1 vbp1 fast fast_b 0 vdd vdd 0 hoot_stage
xload_n2 high load_n vbn1 vbp1 fast fast_b 0 vdd vdd 0 hoot_stage
xload_n3 high load_n vbn1 vbp1 fast fast_b 0 vdd vdd 0 hoot_stage
xload_n4 high load_n vbn1 vbp1 fast fast_b 0 vdd vdd 0 hoot_stage
xload_n5 high load_n vbn1 vbp1 fast fast_b 0 vdd vdd 0 hoot_stage
xload_n6 high load_n vbn1 vbp1 fast fast_b 0 vdd vdd 0 hoot_stage
xload_n7 high load_n vbn1 vbp1 fast fast_b 0 vdd vdd 0 hoot_stage
xload_n8 high load_n vbn1 vbp1 fast fast_b 0 vdd vdd 0 hoot_stage
xload_n9 high load_n vbn1 vbp1 fast fast_b 0 vdd vdd 0 hoot_stage
xload_n10 high load_n vbn1 vbp1 fast fast_b 0 vdd vdd 0 hoot_stage
xload_n11 high load_n vbn1 vbp1 fast fast_b 0 vdd vdd 0 hoot_stage
xload_n12 high load_n vbn1 vbp1 fast fast_b 0 vdd vdd 0 hoot_stage
xload_n13 high load_n vbn1 vbp1 fast fast_b 0 vdd vdd 0 hoot_stage
xload_n14 high load_n vbn1 vbp1 fast fast_b 0 vdd vdd 0 hoot_stage
xload_n15 high load_n vbn1 vbp1 fast fast_b 0 vdd vdd 0 hoot_stage
xload_n16 high load_n vbn1 vbp1 fast fast_b 0 vdd vdd 0 hoot_stage
xload_p0 low load_p vbn1 vbp1 fast fast_b 0 vdd vdd 0 hoot_stage
xload_p1 low load_p vbn1 vbp1 fast fast_b 0 vdd vdd 0 hoot_stage
xload_p2 low load_p vbn1 vbp1 fast fast_b 0 vdd vdd 0 hoot_stage
xload_p3 low load_p vbn1 vbp1 fast fast_b 0 vdd vdd 0 hoot_stage
xload_p4 low load_p vbn1 vbp1 fast fast_b 0 vdd vdd 0 hoot_stage
xload_p5 low load_p vbn1 vbp1 fast fast_b 0 vdd vdd 0 hoot_stage
xload_p6 low load_p vbn1 vbp1 fast fast_b 0 vdd vdd 0 hoot_stage
xload_p7 low load_p vbn1 vbp1 fast fast_b 0 vdd vdd 0 hoot_stage
xload_p8 low load_p vbn1 vbp1 fast fast_b 0 vdd vdd 0 hoot_stage
xload_p9 low load_p vbn1 vbp1 fast fast_b 0 vdd vdd 0 hoot_stage
xload_p10 low load_p vbn1 vbp1 fast fast_b 0 vdd vdd 0 hoot_stage
xload_p11 low load_p vbn1 vbp1 fast fast_b 0 vdd vdd 0 hoot_stage
xload_p12 low load_p vbn1 vbp1 fast fast_b 0 vdd vdd 0 hoot_stage
xload_p13 low load_p vbn1 vbp1 fast fast_b 0 vdd vdd 0 hoot_stage
xload_p14 low load_p vbn1 vbp1 fast fast_b 0 vdd vdd 0 hoot_stage
xload_p15 low load_p vbn1 vbp1 fast fast_b 0 vdd vdd 0 hoot_stage
xload_p16 low load_p vbn1 vbp1 fast fast_b 0 vdd vdd 0 hoot_stage
vload_n load_n 0 {vdd/2}
vload_p load_p 0 {vdd/2}

* Weight each edge's sum by its share of the period. The gains are set from the operating point,
* so v(rel) is 1 at DC and its noise is the ring's relative current noise.
.param gain_n=1 gain_p=1
brel rel 0 v = {gain_n}*i(vload_n) + {gain_p}*i(vload_p)

.endif

.control
set num_threads=1

* time the ring in each state
option method=trap
save ring_tap vdd
tran 2n 520n
meas tran fast_start when v(ring_tap)='vdd/2' rise=3
meas tran fast_end when v(ring_tap)='vdd/2' rise=5
meas tran slow_start when v(ring_tap)='vdd/2' rise=2 from=190n
meas tran slow_end when v(ring_tap)='vdd/2' rise=4 from=190n
let f_fast_mhz = 2/(fast_end - fast_start)/1e6
let f_slow_mhz = 2/(slow_end - slow_start)/1e6
let vdd_level = v(vdd)[0]
set freq_fast = "$&f_fast_mhz"
set freq_slow = "$&f_slow_mhz"
set vdd_level = "$&vdd_level"
destroy all
save all
alterparam phase = 1
reset

* evaluate the fast state (0), then the slow state (1)
foreach state 0 1
  if $state eq 1
    set state_dc = $vdd_level
    set freq = $freq_slow
    set spectrum_file = bias_noise_slow.dat
  else
    set state_dc = 0
    set freq = $freq_fast
    set spectrum_file = bias_noise_fast.dat
  end

  * read the operating point
  alter vstate dc = $state_dc
  op
  let current_r = abs(i(vnode_r))
  let current_f = abs(i(vnode_f))
  let weight_n = abs(i(vload_p))/(abs(i(vload_n)) + abs(i(vload_p)))
  let weight_p = abs(i(vload_n))/(abs(i(vload_n)) + abs(i(vload_p)))
  let gain_n = weight_n/i(vload_n)
  let gain_p = weight_p/i(vload_p)
  let swing = v(vdd)/2
  set current_r = "$&current_r"
  set current_f = "$&current_f"
  set gain_n = "$&gain_n"
  set gain_p = "$&gain_p"
  set swing = "$&swing"
  destroy all

  * integrate the bias noise in band, thermal and flicker
  alterparam gain_n = $gain_n
  alterparam gain_p = $gain_p
  reset
  alter vstate dc = $state_dc
  noise v(rel) iref_src dec 20 100 20k
  let bias_noise = onoise_total*1e6
  set bias_noise = "$&bias_noise"

  * write the in-band density of v(rel) for the model's noise fit
  setplot noise1
  set wr_singlescale
  set wr_vecnames
  wrdata $spectrum_file onoise_spectrum
  destroy all

  * measure the node capacitance at 10 MHz
  alter iref_src acmag=0
  alter vnode_r acmag=1
  alter vnode_f acmag=1
  ac lin 1 10meg 10meg
  let cap_r = abs(imag(i(vnode_r)))/(2*pi*10e6)
  let cap_f = abs(imag(i(vnode_f)))/(2*pi*10e6)
  set cap_r = "$&cap_r"
  set cap_f = "$&cap_f"
  destroy all
  alter vnode_r acmag=0
  alter vnode_f acmag=0
  alter iref_src acmag=1

  * average the current noise from the ring frequency to 17 times it
  let low = $freq*1e6
  let high = 17*low
  set low = "$&low"
  set high = "$&high"
  noise v(sense_r) iref_src dec 20 $low $high
  let density_r = onoise_total^2/($high - $low)
  set density_r = "$&density_r"
  destroy all
  noise v(sense_f) iref_src dec 20 $low $high
  let density_f = onoise_total^2/($high - $low)
  set density_f = "$&density_f"
  destroy all

  * convert to one edge's jitter, then to the cycle jitter of 34 edges
  let var_r = $density_r*$cap_r*$swing/(2*$current_r^3)
  let var_f = $density_f*$cap_f*$swing/(2*$current_f^3)
  let edge_jitter = sqrt((var_r + var_f)/2)*1e12
  let rj = sqrt(2*17)*edge_jitter*1e-12*$freq*1e6*100
  let node_cap = ($cap_r + $cap_f)/2*1e15
  if $state eq 1
    set rj_slow = "$&rj"
    set edge_slow = "$&edge_jitter"
    set cap_slow = "$&node_cap"
    set noise_slow = $bias_noise
  else
    set rj_fast = "$&rj"
    set edge_fast = "$&edge_jitter"
    set cap_fast = "$&node_cap"
    set noise_fast = $bias_noise
  end
  destroy all
end

* report both states and the worse of each
let f_fast_mhz = $freq_fast
let f_slow_mhz = $freq_slow
let node_cap_fast_ff = $cap_fast
let node_cap_slow_ff = $cap_slow
let edge_jitter_fast_ps = $edge_fast
let edge_jitter_slow_ps = $edge_slow
let rj_fast_pct = $rj_fast
let rj_slow_pct = $rj_slow
let rj_pct = rj_fast_pct
if rj_slow_pct > rj_fast_pct
  let rj_pct = rj_slow_pct
end
let bias_noise_fast_ppm = $noise_fast
let bias_noise_slow_ppm = $noise_slow
let bias_noise_ppm = bias_noise_fast_ppm
if bias_noise_slow_ppm > bias_noise_fast_ppm
  let bias_noise_ppm = bias_noise_slow_ppm
end
print f_fast_mhz f_slow_mhz node_cap_fast_ff node_cap_slow_ff edge_jitter_fast_ps edge_jitter_slow_ps
print rj_fast_pct rj_slow_pct rj_pct
print bias_noise_fast_ppm bias_noise_slow_ppm bias_noise_ppm
rusage all
rusage cputime
.endc

.end
