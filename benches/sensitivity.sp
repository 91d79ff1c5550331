* HOOT sensitivity: ring frequencies against supply and reference current

* analog core, hand-written above the leaf cells
.include "$ROOT/spice/hoot_core.spice"

* supply step and reference scale, stepped from the control block
.param supply_step=0 reference_scale=1
.param supply={vdd + supply_step}

* supply, and the reference from a source of its own that stays at the corner's supply
* Fed from the stepped supply, the 1 MOhm source resistance would add about 1 nA per mV
* (+100 ppm/mV) to the core's own figure. It is scaled with the current, so that the whole
* reference current moves by the scale.
vsup vdd 0 {supply}
vref vref 0 {vdd}
iref_src vref iref {10u*reference_scale}
rref vref iref {1meg/reference_scale}

* core in tester mode, ring states forced
xcore vdd 0 iref vdd tin ck test force1 force2 r1 r2 tin2 tin_b ck_b hoot_core
vtest test_src 0 {supply}
rtest test_src test 1k
vtin tin_src 0 0
rtin tin_src tin 1k
vck ck_src 0 0
rck ck_src ck 1k

* ring 1 slow then fast, ring 2 fast then slow
vforce1 force1_src 0 pwl(0 {supply} 380n {supply} 380.2n 0)
rforce1 force1_src force1 1k
vforce2 force2_src 0 pwl(0 0 380n 0 380.2n {supply})
rforce2 force2_src force2 1k

* start each ring with one edge at stage 0, as rings does
.ic v(xcore.xrings.xring1_n0)=0 v(xcore.xrings.xring1_n1)={supply} v(xcore.xrings.xring1_n2)=0 v(xcore.xrings.xring1_n3)={supply} v(xcore.xrings.xring1_n4)=0 v(xcore.xrings.xring1_n5)={supply}
+ v(xcore.xrings.xring1_n6)=0 v(xcore.xrings.xring1_n7)={supply} v(xcore.xrings.xring1_n8)=0 v(xcore.xrings.xring1_n9)={supply} v(xcore.xrings.xring1_n10)=0 v(xcore.xrings.xring1_n11)={supply}
+ v(xcore.xrings.xring1_n12)=0 v(xcore.xrings.xring1_n13)={supply} v(xcore.xrings.xring1_n14)=0 v(xcore.xrings.xring1_n15)={supply} v(xcore.xrings.xring1_n16)=0
.ic v(xcore.xrings.xring2_n0)=0 v(xcore.xrings.xring2_n1)={supply} v(xcore.xrings.xring2_n2)=0 v(xcore.xrings.xring2_n3)={supply} v(xcore.xrings.xring2_n4)=0 v(xcore.xrings.xring2_n5)={supply}
+ v(xcore.xrings.xring2_n6)=0 v(xcore.xrings.xring2_n7)={supply} v(xcore.xrings.xring2_n8)=0 v(xcore.xrings.xring2_n9)={supply} v(xcore.xrings.xring2_n10)=0 v(xcore.xrings.xring2_n11)={supply}
+ v(xcore.xrings.xring2_n12)=0 v(xcore.xrings.xring2_n13)={supply} v(xcore.xrings.xring2_n14)=0 v(xcore.xrings.xring2_n15)={supply} v(xcore.xrings.xring2_n16)=0

* frequency option set of rings: reltol 1e-4 from the header, trap
* The 300 ns windows are shorter than those of rings, so frequencies are compared only
* between the runs of this bench.
.option method=trap

.control
set num_threads=1

* frequencies of each edge set, one entry a run, kept in the constants plot
let supply_step_mv = 10
let reference_step_pct = 1
let frequency_s1 = vector(3)
let frequency_f1 = vector(3)
let frequency_s2 = vector(3)
let frequency_f2 = vector(3)

* three runs with equal options: the corner's supply, 10 mV above it, reference 1% high
* Each run starts from its own operating point, so its bias lines start settled.
foreach run 0 1 2
  if $run eq 1
    alterparam supply_step = 10m
    reset
  end
  if $run eq 2
    alterparam supply_step = 0
    alterparam reference_scale = 1.01
    reset
  end
  save v(r1) v(r2) v(vdd)
  tran 1n 760n
  let half = v(vdd)[0]/2
  set half = "$&half"

  * ring 1 slow and ring 2 fast, then ring 1 fast and ring 2 slow
  meas tran s1a_$run when v(r1)=$half rise=1 from=60n
  meas tran s1b_$run when v(r1)=$half rise=2 from=60n
  meas tran s1z_$run when v(r1)=$half rise=last from=60n to=360n
  meas tran f2a_$run when v(r2)=$half rise=1 from=60n
  meas tran f2b_$run when v(r2)=$half rise=2 from=60n
  meas tran f2z_$run when v(r2)=$half rise=last from=60n to=360n
  meas tran f1a_$run when v(r1)=$half rise=1 from=460n
  meas tran f1b_$run when v(r1)=$half rise=2 from=460n
  meas tran f1z_$run when v(r1)=$half rise=last from=460n to=760n
  meas tran s2a_$run when v(r2)=$half rise=1 from=460n
  meas tran s2b_$run when v(r2)=$half rise=2 from=460n
  meas tran s2z_$run when v(r2)=$half rise=last from=460n to=760n

  * frequencies over whole periods between the first and last edge
  foreach edge s1 f2 f1 s2
    let periods = floor(({$edge}z_$run - {$edge}a_$run)/({$edge}b_$run - {$edge}a_$run) + 0.5)
    let const.frequency_{$edge}[$run] = periods/({$edge}z_$run - {$edge}a_$run)
  end
end
setplot const

* frequencies of the corner's supply and reference (MHz)
let f_slow1_mhz = frequency_s1[0]/1e6
let f_fast1_mhz = frequency_f1[0]/1e6
let f_slow2_mhz = frequency_s2[0]/1e6
let f_fast2_mhz = frequency_f2[0]/1e6

* sensitivities against the first run
let supply_ppm_per_mv_r1_slow = 1e6*(frequency_s1[1]/frequency_s1[0] - 1)/supply_step_mv
let supply_ppm_per_mv_r1_fast = 1e6*(frequency_f1[1]/frequency_f1[0] - 1)/supply_step_mv
let supply_ppm_per_mv_r2_slow = 1e6*(frequency_s2[1]/frequency_s2[0] - 1)/supply_step_mv
let supply_ppm_per_mv_r2_fast = 1e6*(frequency_f2[1]/frequency_f2[0] - 1)/supply_step_mv
let iref_ppm_per_pct_r1_slow = 1e6*(frequency_s1[2]/frequency_s1[0] - 1)/reference_step_pct
let iref_ppm_per_pct_r1_fast = 1e6*(frequency_f1[2]/frequency_f1[0] - 1)/reference_step_pct
let iref_ppm_per_pct_r2_slow = 1e6*(frequency_s2[2]/frequency_s2[0] - 1)/reference_step_pct
let iref_ppm_per_pct_r2_fast = 1e6*(frequency_f2[2]/frequency_f2[0] - 1)/reference_step_pct

* conversion gain: F_F1 - F_S1 in Hz times 1e-9 is ring 1's count per ns of high time
let gain_counts_per_ns = (frequency_f1[0] - frequency_s1[0])*1e-9

print f_slow1_mhz f_fast1_mhz f_slow2_mhz f_fast2_mhz
print supply_ppm_per_mv_r1_slow supply_ppm_per_mv_r1_fast supply_ppm_per_mv_r2_slow supply_ppm_per_mv_r2_fast
print iref_ppm_per_pct_r1_slow iref_ppm_per_pct_r1_fast iref_ppm_per_pct_r2_slow iref_ppm_per_pct_r2_fast
print gain_counts_per_ns
rusage all
.endc

.end
