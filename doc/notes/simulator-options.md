# Simulator options

The long benches of the core with its logic (`convert`, `tester`, `ramp`) use gear at reltol 1e-3 with a truncation tolerance of 7 (`.option method=gear reltol=1e-3 xtrtol=7`) and a step cap of 0.2 ns in the `tran` line, with ngspice's default Sparse solver; the cap keeps PSP103's unlimited Newton iterates near the rails, and the note on the time step at a ring edge gives its measurements. `startup` and `start_en` use the same options since the bias bank's line boost (note bias-restart-timestep), `start_en` with the 0.2 ns cap and `startup` with 0.25 ns in its fast ramp. ngspice 45 runs no `.noise` analysis with KLU, and no bench uses KLU. The benches whose frequencies a row judges keep reltol 1e-4 from the configuration's header: `rings` integrates with trap and `pair` with gear.

## Cost

The three runs below simulated the first 3.05 us of `convert` at `tt` (schematic, circuits of commit eaad564), started together on the 8-core machine while the other cores were loaded, one thread each. Each ran `rusage all` at its end, which gives the analysis time. The edge times are the 20th and 60th rising crossings of `r1` through 0.6 V.

| Options | Analysis time | s per simulated us | Accepted / rejected steps | Edge 20 to edge 60 of `r1` |
|---|---|---|---|---|
| gear, reltol 1e-3, xtrtol 7 | 186.8 s | 61 | 9136 / 2736 | 1.430734 us |
| trap, reltol 1e-3, xtrtol 7 | 125.6 s | 41 | 6497 / 296 | 1.429209 us |
| trap, reltol 1e-4, xtrtol 7 | 264.5 s | 87 | 17227 / 6182 | 1.414130 us |

The device load took 91% of the analysis time in each run. At reltol 1e-3 both methods run the rings about 1.1% slower than reltol 1e-4, so a frequency compared with another run must come from equal options.

## Robustness

Trap was tried first as the long-bench set, because it costs two thirds of gear. It went through `convert` at `tt` and the late and early skew runs at `tt` and `ss_cold`, but the 100-period ramp (52.05 us) stopped with "Timestep too small" at two of four corners. Trap with a truncation tolerance of 3 stopped at `ff_hot` too, and damped trap (`xmu=0.4`) stopped after 0.87 us. In each of these runs every node sat in a two-step oscillation of trap (about 0.1 to 7 mV on `r1` and `r2`, and up to 0.1 V on `tin_b` after its edge), and the step collapsed on the next edge of `r1`. The note on the time step at a ring edge lists the runs.

Gear at the same tolerances went through the ramp at `ff_hot` where trap stopped, and the runs recorded in the README. It has stopped once, in the late-skew `convert` at `tt` on the circuits before the enable was added, so it is the more robust of the two sets but not proven safe. Every one of these stops came from a NaN in the Newton solution, with either solver, as the note on the time step at a ring edge lists. No option set is proven safe.

The note on CI time compares more option sets on the long-bench deck, with their Newton iterations.

`rings` at `tt` with trap at reltol 1e-4 took 108 to 136 CPU s (under load), against 6 to 11 minutes for the old bench with the inverter-limited pair and gear. The inverter-limited pair runs alone in `rings_limit`, outside CI (64 CPU s at `ss_cold`).
