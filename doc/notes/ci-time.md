# CI time

The CI runs of 3e61a8e and d784ca7 took 66 and 53 minutes, against the 45 that CI aims at after the corners and the drawn pair. Their benches added up to about 420 CPU minutes: four `tester` runs of 42 to 43 minutes each, four `convert` runs of 28 to 29, and the rest in `rings` (14 runs and 4 more for the planted fault), `startup`, `start_en` and `pair`. `signoff run` starts its runs in the order of the rows, so the `tester` runs started 13 minutes in, after `startup`, `ring_noise` and `rings`, and the fault's four `rings` runs and `signoff/hoot_rings.toml` came after them.

## Where the time goes

The runs below simulated the first 3.5 us of `convert` at `tt` (the deck of the CI run of d784ca7, ngspice 45, one thread each, the eight started together on the idle 8-core machine, `rusage all` at the end). A is the long-bench option set.

| Run | Options | Newton iterations | Time points (rejected) | Analysis time | Result |
|---|---|---|---|---|---|
| A | gear, reltol 1e-3, xtrtol 7, step cap 0.2 ns | 78,442 | 19,260 (891) | 276 s | through |
| B | trap, cap 0.2 ns | 57,360 to the stop | 13,946 (182) | 202 s | "Timestep too small" at 2.7115 us |
| C | gear, cap 0.5 ns | 67,992 | 13,670 (3,735) | 231 s | through |
| D | trap, cap 0.5 ns | 42,614 | 7,846 (371) | 148 s | through |
| E | A with vntol 1e-4 | 76,674 | 19,256 (879) | 262 s | through |
| F | A with maxord 1 | 200,900 | 54,972 (21,966) | 695 s | through |
| G | A with reltol 2e-3 | 73,399 | 18,219 (373) | 253 s | through |
| H | trap, cap 0.1 ns | 119,427 | 35,187 (29) | 399 s | through |
| AM | A on the pair with merged fingers (below) | 78,205 | 19,228 (867) | 233 s | through, started later beside 2 to 4 other runs |

- **The step cap sets the time points.** 3.5 us in 0.2 ns steps is 17,500 points, and A took 18,365 accepted ones. So looser tolerances (E, G) save under 7%, and only a larger step saves more.
- **Trap is out.** Trap at the 0.2 ns cap (B) stopped at 2.71 us, and trap at 0.5 ns (D, 46% fewer iterations than A) threw more Newton iterates past 5, 10 and 20 V than any other set logged in the note on the time step at a ring edge.
- **Backward Euler (F)** needs 2.6 times the iterations of A.
- **Almost all of the time is the device load** (245 of 276 s in A). ngspice's OSDI load (as its public source reads) evaluates every PSP103 instance at every iteration, with no bypass and no predictor, so the cost of a run is iterations times instances.

## Fix

- **Parallel fingers merged.** Magic extracts each gate finger as a device of its own, and three devices of every stage are drawn with two fingers (the inverter's two transistors and the PMOS leg on `vbp`). `make extracted` has signoff write Magic's netlists of `hoot_stage` and `hoot_rings`, and `scripts/merge_fingers.py` merges fingers with equal gate, bulk, size and nets (in either orientation) into one instance with `m = 2`. Each net keeps the mean of its fingers' junction areas and perimeters. The kit's models scale every current, charge and noise source with `m`, and the mismatch sigma of `delvto` and `factuo` with 1/sqrt(m w l), so the merged netlist is the same circuit. Only the width and length offsets of a mismatch sample (sigma 4 nm and 2 nm) are drawn once per merged instance instead of once per finger. The ring pair drops from 502 to 388 instances, and the core with its logic from 636 to 522 (18%). Both configurations simulate the merged netlists through the cells' `extracted` keys, and signoff still runs DRC and LVS on the layout and compares the netlists with the schematic and Magic's capacitance.
- **Check of the merge.** A two-finger PMOS of the inverter (W = 2.5 um, L = 0.5 um, the fingers in opposite orientations) and its merged instance gave the same drain current at two biases and the same 1 GHz admittances at all three terminals to 10 digits (ngspice, `tt`). Over the 3.5 us of `convert`, AM took the same iterations and time points as A within 0.3%, and every `r1` and `r2` edge of AM fell within 31 ps of A's (1.8 ps at the last edge, 3.49 us). `pair` gave `f_min_drawn` 16.1101 MHz, as before. At `tt`, `rings` gave frequencies 0.04% (slow) and 0.11% (fast) higher than the CI run of d784ca7, and `ring_noise` 0.16 to 0.19% higher frequencies and `rj_pct` 0.03580% against 0.03574%, with the same bias noise. The devices being equal, these shifts are the integration error of the two benches' step control, which sees different charges per instance. The `rings` deck of `tt` rerun at reltol 1e-5 shows it:

| Netlist | reltol | Ring 1 slow / fast (MHz) | Ring 2 slow / fast (MHz) |
|---|---|---|---|
| Magic's, fingers apart | 1e-4 | 19.1798 / 31.1621 | 19.1434 / 31.2178 |
| merged | 1e-4 | 19.1882 / 31.1968 | 19.1519 / 31.2517 |
| Magic's, fingers apart | 1e-5 | 19.2082 / 31.2611 | 19.1725 / 31.3116 |
| merged | 1e-5 | 19.2088 / 31.2644 | 19.1729 / 31.3154 |

At reltol 1e-5 the two netlists agree within 0.012%, and at the bench's reltol 1e-4 the merged netlist is the nearer of the two to them (0.11 to 0.22% low, against 0.15 to 0.32%).
- **`tester` starts `ck` at 0.5 us instead of 1 us**, once the rings run, and `sclk` 250 ns after the hold ends, so that it simulates 21.4 us instead of 21.9.
- **`.ci/run` runs `signoff/hoot_rings.toml` beside `signoff/hoot.toml`** from the start instead of after it.

## Result

The CI run of 37706b2 (a fresh clone with an empty `HOME`, nothing else running) exited 0 after 35 minutes. `signoff/hoot.toml` ended in `SIGNOFF OPEN` after 2,067 s, and `signoff/hoot_rings.toml`, beside it, in `SIGNOFF PASS` after 225 s. The `tester` runs started 7.6 minutes in and took 1,422 to 1,480 s each, `convert` 974 to 1,015 s, and the fault's four `rings` runs 118 s. A second CI run, on 01321f6 (the same circuits and benches), gave the same figures to their printed digits and exited 0 after 34 minutes (`signoff/hoot.toml` 1,989 s).

The benches took about 40% less time than in the CI run of 3e61a8e (39% for `startup` to 52% for `ring_noise`, comparing the middles of the ranges), more than the merge explains. Eight copies of the first 2 us of `convert` (runs L) started together on the idle machine (four on Magic's netlist, four on the merged one, the deck of runs A and AM) took 170 to 177 s and 135 to 142 s, so the merge saves 20% under CI's load. The rest is the machine: the unmerged deck ran at 79 to 88 s per simulated us under that load (runs A and L), where `convert` in the CI runs of 3e61a8e and d784ca7 took 119 to 125 s per us, and in this CI run the merged `convert` took 69 to 72 s per us, as the merged copies did. So on a machine as slow as in those two runs, CI would take about 1.4 to 1.5 times as long (about 49 to 52 minutes).

Not done: a larger step cap (0.25 ns would save about 10% of the iterations, but the note on the time step at a ring edge cannot rank the small caps against each other) and trap, for the stops above.

## The model and the agreement

`model` and `agree` came in later and add about 350 CPU minutes at the plan's budgets. `signoff run` starts its runs in the order of the rows, so the four `agree` runs start only once `convert`, `startup`, `ring_noise`, `rings`, `tester` and `model` have been started, about 20 minutes in, when the `convert` runs end and the `model` runs after them.

The first `agree` ran the 100-period ramp in one run of 52.05 us. At `tt` it took 4,227 s of analysis (ngspice's figure, with five to seven other simulations on the machine), so the whole `agree` run came to about 73 minutes and CI to about 100 minutes, past the 95 that CI is held to. The ramp has no parallelism of its own, and the 0.2 ns step cap sets its time points.

Fix: `agree` cuts the ramp into two halves of 50 periods and runs them side by side, with the short run beside them. Each half starts from the operating point with the ramp's 1 us preamble and its two warm-up periods (27.05 us), so every ramp period is simulated and compared once, and the two warm-ups and the start are simulated twice. The bench takes three cores while `signoff run` counts one, which the idle cores of the last third of CI absorb. The cost is 2 us more of the core a corner, about 2.5 CPU minutes.

The CI run of 1a18d94 (a fresh clone, with two other simulations on the machine for its first 50 minutes) exited 0 after 102.5 minutes. The `agree` runs started 37 minutes in and ended about 98 minutes in, before the 201 s of the planted faults, so `agree` still sets CI's end, past the 95 minutes that CI is held to. Cutting the ramp into four parts instead of two would shorten that path at about 2 us more of the core a part; it has not been run.
