* HOOT one-edge start from en, and again after en drops with a ring node mid-swing

* analog core, hand-written above the leaf cells
.include "$ROOT/spice/hoot_core.spice"

* This short bench carries the mismatch samples of the one-edge rows. The full start-up
* bench (slow ramp, settling, power-down current) runs at the four corners only.

.param tramp=100n
.param ten={tramp+100n}

* supply ramp and enable
* en is the lower of two paths: the scheduled rise 100 ns after the ramp, and the drop
* path that the control block steps when ring 1's last node is mid-swing. The restart
* after the drop is scheduled, so that it falls on a breakpoint.
.param trestart=1u
vsup vdd 0 pwl(0 0 {tramp} {vdd})
vsched sched 0 pwl(0 0 {ten} 0 {ten+200p} {vdd}
+ {trestart-100n} {vdd} {trestart-99.8n} 0 {trestart} 0 {trestart+200p} {vdd})
vdrop drop 0 pwl(0 {vdd} 1 {vdd})
rsched sched sched_rc 5k
csched sched_rc 0 100f
rdrop drop drop_rc 5k
cdrop drop_rc 0 100f
ben en 0 v=min(v(sched_rc), v(drop_rc))

* reference from its own supply
vref vref 0 pwl(0 0 {tramp} {vdd})
iref_src vref iref 10u
rref vref iref 1meg

* core in tester mode with both rings forced fast
* A three-edge start then runs near 87 MHz in both rings.
xcore vdd 0 iref en tin ck test force1 force2 r1 r2 tin2 tin_b ck_b hoot_core
vtest test_src 0 pwl(0 0 {tramp} {vdd})
rtest test_src test 1k
vlow low 0 0
rtin low tin 1k
rck low ck 1k
rforce1 low force1 1k
rforce2 low force2 1k

* long-bench option set, with the long benches' step cap of 0.2 ns in the tran line
.option method=gear reltol=1e-3 xtrtol=7

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(vdd) v(en) v(r1) v(r2) v(xcore.xrings.xring1_n16) v(xcore.xrings.xring2_n16)

* 500 ns after en rises, drop en as n16 of ring 1 next rises through mid-rail
* Each stop is set only while its condition is false and is checked after the run
* returns, because a run that ends or aborts returns too. The drop path is raised again
* 50 ns before the scheduled restart at 1 us, and the run ends 500 ns after it.
stop when time gt 700n
tran 0.2n 1.5u 0 0.2n uic
let last = length(time) - 1
let live = time[last] gt 700n and time[last - 1] le 700n
let level = v(vdd)[last]
let low = 0.3*level
let mid = 0.5*level
let wave = mid - v(xcore.xrings.xring1_n16) - 0.2*level
if live gt 0 and wave[last] le 0
  delete all
  stop when v(xcore.xrings.xring1_n16) lt $&low
  resume
  let last = length(time) - 1
  let wave = mid - v(xcore.xrings.xring1_n16) - 0.2*level
  let live = wave[last] gt 0 and wave[last - 1] le 0
end
if live gt 0
  delete all
  stop when v(xcore.xrings.xring1_n16) gt $&mid
  resume
  let last = length(time) - 1
  let wave = v(xcore.xrings.xring1_n16) - mid
  let live = wave[last] gt 0 and wave[last - 1] le 0
end
if live gt 0
  alter @vdrop[pwl] = [ 0 0 1 0 ]
  delete all
  stop when time gt 950n
  resume
  let last = length(time) - 1
  let live = time[last] gt 950n and time[last - 1] le 950n
end
if live gt 0
  alter @vdrop[pwl] = [ 0 $&level 1 $&level ]
  delete all
  resume
end
if live eq 0
  echo start_en: the run stopped before the restart
end
wrdata start_en.dat v(en) v(r1) v(r2) v(xcore.xrings.xring1_n16) v(xcore.xrings.xring2_n16)
rusage all
.endc

.end
