HOOT ring noise
* A .noise estimate, since ngspice transient is noiseless: one edge's jitter^2 = S_i C (vdd/2) / (2 I^3), the kT/C
* form of the FSO paper's equations 5 to 8 with the measured current noise S_i, node capacitance C and current I.

* feed the bias bank
vsup vdd 0 {vdd}
iref_src vdd iref dc 10u ac 1
rref vdd iref 1meg
xbias iref vdd vbn1 vbp1 vbn2 vbp2 vdd 0 hoot_bias

* hold the state lines in the fast state
vtie_low low_src 0 0
rtie_low low_src low 1k
rtie_high vdd high 1k
xdrive low low low vdd fast fast_b hold hold_b vdd 0 hoot_drive

* hold a rising edge at mid-swing, next output still high
xprev_r high in_r vbn1 vbp1 fast fast_b 0 vdd vdd 0 hoot_stage
xdut_r in_r node_r vbn1 vbp1 fast fast_b 0 vdd vdd 0 hoot_stage
xnext_r node_r next_r vbn1 vbp1 fast fast_b 0 vdd vdd 0 hoot_stage
vnode_r node_r 0 dc {vdd/2} ac 0
vnext_r next_r 0 {vdd}
* ring node wire, estimated
cw_r node_r 0 2f

* hold a falling edge at mid-swing
xprev_f low in_f vbn1 vbp1 fast fast_b 0 vdd vdd 0 hoot_stage
xdut_f in_f node_f vbn1 vbp1 fast fast_b 0 vdd vdd 0 hoot_stage
xnext_f node_f next_f vbn1 vbp1 fast fast_b 0 vdd vdd 0 hoot_stage
vnode_f node_f 0 dc {vdd/2} ac 0
vnext_f next_f 0 0
* ring node wire, estimated
cw_f node_f 0 2f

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

.control
set num_threads=1

* read the operating point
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

* integrate the bias noise in band, thermal and flicker
alterparam gain_n = $gain_n
alterparam gain_p = $gain_p
reset
noise v(rel) iref_src dec 20 100 20k
let bias_noise_ppm = onoise_total*1e6
set bias_noise_ppm = "$&bias_noise_ppm"

* measure the node capacitance at 10 MHz
alter iref_src acmag=0
alter vnode_r acmag=1
alter vnode_f acmag=1
ac lin 1 10meg 10meg
let cap_r = abs(imag(i(vnode_r)))/(2*pi*10e6)
let cap_f = abs(imag(i(vnode_f)))/(2*pi*10e6)
set cap_r = "$&cap_r"
set cap_f = "$&cap_f"
alter vnode_r acmag=0
alter vnode_f acmag=0
alter iref_src acmag=1

* average the current noise from the ring frequency (29 MHz) to 17 times it
noise v(sense_r) iref_src dec 20 29meg 493meg
let density_r = onoise_total^2/(493e6 - 29e6)
set density_r = "$&density_r"
noise v(sense_f) iref_src dec 20 29meg 493meg
let density_f = onoise_total^2/(493e6 - 29e6)
set density_f = "$&density_f"

* convert to one edge's jitter, then to the cycle jitter of 34 edges at 29 MHz
let var_r = $density_r*$cap_r*$swing/(2*$current_r^3)
let var_f = $density_f*$cap_f*$swing/(2*$current_f^3)
let edge_jitter_ps = sqrt((var_r + var_f)/2)*1e12
let node_cap_ff = ($cap_r + $cap_f)/2*1e15
let rj_pct = sqrt(2*17)*edge_jitter_ps*1e-12*29e6*100
let bias_noise_ppm = $bias_noise_ppm
print node_cap_ff edge_jitter_ps
print rj_pct bias_noise_ppm
.endc

.end
