* HOOT start-up and power-down from the enable

* analog core, hand-written above the leaf cells
.include "$ROOT/spice/hoot_core.spice"

.param tramp=100n
.param ten={tramp+100n}

* supply ramp and enable
* en is the lower of two paths. The scheduled path rises 100 ns after the ramp and again at
* each restart after a power-down, 2 us after the first rise and then every 1.7 us. The
* drop path is stepped from the control block at a ring phase found there, which leaves
* the step without a breakpoint. Restarts stepped that way after the long time steps of a
* power-down stopped the run with "Timestep too small" twice, so they are scheduled.
* The fast ramp's run ends before its first scheduled restart.
.param tgap=10u
.param trestart={ten+tgap}
vsup vdd 0 pwl(0 0 {tramp} {vdd})
vsched sched 0 pwl(0 0 {ten} 0 {ten+200p} {vdd}
+ {trestart-100n} {vdd} {trestart-99.8n} 0 {trestart} 0 {trestart+200p} {vdd}
+ {trestart+1.6u} {vdd} {trestart+1.6002u} 0 {trestart+1.7u} 0 {trestart+1.7002u} {vdd}
+ {trestart+3.3u} {vdd} {trestart+3.3002u} 0 {trestart+3.4u} 0 {trestart+3.4002u} {vdd})
vdrop drop 0 pwl(0 {vdd} 1 {vdd})
rsched sched sched_rc 5k
csched sched_rc 0 100f
rdrop drop drop_rc 5k
cdrop drop_rc 0 100f
ben en 0 v=min(v(sched_rc), v(drop_rc))

* reference from its own supply, so that vsup carries the core's current alone
vref vref 0 pwl(0 0 {tramp} {vdd})
iref_src vref iref 10u
rref vref iref 1meg

* core in tester mode with both rings forced fast
* A three-edge start then runs near 87 MHz in both rings. In normal mode with tin low the
* propagator holds ring 2 slow, where three edges would run near 52 MHz.
xcore vdd 0 iref en tin ck test force1 force2 r1 r2 tin2 tin_b ck_b hoot_core
vtest test_src 0 pwl(0 0 {tramp} {vdd})
rtest test_src test 1k
vlow low 0 0
rtin low tin 1k
rck low ck 1k
rforce1 low force1 1k
rforce2 low force2 1k

* long-bench option set; the bank's line boost starts both legs of every stage at speed,
* so that the rings' first edges keep the steps short (note bias-restart-timestep)
.option method=gear reltol=1e-3 xtrtol=7

.control
set wr_singlescale
set wr_vecnames
option numdgt=9

* fast ramp to 3.5 us after en, steps capped at 0.25 ns
* The bank's lines settle to 0.1% about 2.4 us after en rises.
* The cap holds the numerical scatter of one ring period near 0.02%. The 0.6 ns steps
* that these tolerances choose alone scatter it by 0.3 to 0.5%, too much for 0.1% settling.
save v(en) v(r1) v(r2) v(xcore.xrings.xring1_n16) v(xcore.xrings.xring2_n16)
tran 0.25n 3.7u uic

* waveforms for scripts/startup_check.py, which prints the figures
wrdata startup_fast.dat v(en) v(r1) v(r2) v(xcore.xrings.xring1_n16) v(xcore.xrings.xring2_n16)

* slow ramp, en rising at 10.1 us, first drop armed 600 ns later
alterparam tramp=10u
alterparam tgap=2u
reset
save v(vdd) v(en) i(vsup) v(r1) v(r2) v(xcore.xrings.xring1_n16) v(xcore.xrings.xring2_n16) v(xcore.xrings.xring1_n8)
stop when time gt 10.7u
tran 20n 20u uic
let last = length(time) - 1
let live = time[last] gt 10.7u and time[last - 1] le 10.7u
let level = v(vdd)[last]
let low = 0.3*level
let mid = 0.5*level
let high = 0.7*level

* drop en at four ring-1 phases: n16 rising through mid-rail, then n8 rising, n16 falling, n8 falling
* A node must first leave its rail, so that the drop lands on a crossing. The drop path is
* raised again 50 ns before the scheduled restart (12.1 us, then every 1.7 us), and the next
* drop waits until r1 has risen and fallen after it. Each stop is set only while its
* condition is false and is checked after the resume, because a run that ends or aborts
* returns too, and a further resume would start it again. The checks allow 1 ns because
* a stop time is substituted with six digits.
let drops = 0
foreach sense 1 -1
  foreach node n16 n8
    let wave = $sense*(mid - v(xcore.xrings.xring1_$node)) - 0.2*level
    if live gt 0 and wave[last] le 0
      delete all
      if $sense gt 0
        stop when v(xcore.xrings.xring1_$node) lt $&low
      else
        stop when v(xcore.xrings.xring1_$node) gt $&high
      end
      resume
      let last = length(time) - 1
      let wave = $sense*(mid - v(xcore.xrings.xring1_$node)) - 0.2*level
      let live = wave[last] gt 0 and wave[last - 1] le 0
    end
    if live gt 0
      delete all
      if $sense gt 0
        stop when v(xcore.xrings.xring1_$node) gt $&mid
      else
        stop when v(xcore.xrings.xring1_$node) lt $&mid
      end
      resume
      let last = length(time) - 1
      let wave = $sense*(v(xcore.xrings.xring1_$node) - mid)
      let live = wave[last] gt 0 and wave[last - 1] le 0
    end
    if live gt 0
      alter @vdrop[pwl] = [ 0 0 1 0 ]
      let drops = drops + 1
      let restart = 12.1u + (drops - 1)*1.7u
      let read = time[last] + 1.05u
      let live = read lt restart - 50n
    end
    if drops lt 4
      if live gt 0
        let release = restart - 50n
        delete all
        stop when time gt $&release
        resume
        let last = length(time) - 1
        let live = time[last] gt release - 1n and time[last - 1] le release + 1n
      end
      if live gt 0
        alter @vdrop[pwl] = [ 0 $&level 1 $&level ]
        delete all
        stop when v(r1) gt $&high
        resume
        let last = length(time) - 1
        let live = v(r1)[last] gt high and v(r1)[last - 1] le high
      end
      if live gt 0
        delete all
        stop when v(r1) lt $&low
        resume
        let last = length(time) - 1
        let live = v(r1)[last] lt low and v(r1)[last - 1] ge low
      end
    else
      if live gt 0
        delete all
        stop when time gt $&read
        resume
        let last = length(time) - 1
        let live = time[last] gt read - 1n and time[last - 1] le read + 1n
      end
    end
  end
end
if live eq 0
  echo startup: the slow run stopped after $&drops drops
end
wrdata startup_slow.dat v(en) i(vsup) v(r1) v(r2) v(xcore.xrings.xring1_n16) v(xcore.xrings.xring2_n16)
rusage all
.endc

.end
