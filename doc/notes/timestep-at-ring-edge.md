# Time step collapses at a ring-1 edge

Three `convert` runs at `tt` stopped with "Timestep too small" (step 6.25e-22 s, cause unrecorded): the first cut at 10.77 us and the run with `tin` 40 ns late at 7.89 us, while the run with `tin` 40 ns early and the nominal run went through. Each time the step collapsed in the middle of an edge of `r1`, the tap that also feeds the logic's input bridge. All three runs used gear integration at `reltol=1e-3` with `.option xtrtol=7`, which keeps ngspice from lowering the truncation tolerance to 1 for the XSPICE bridges.

## What the reruns show

The late-skew case was rerun at `tt` on commit 4ff7bba (circuits equal to a9ce53c), each run on one thread. The reruns that stop at 7.9 us saved every node from 7.8 us.

| Run | Options | Result |
|---|---|---|
| `signoff sim signoff/hoot.toml convert --corner tt --at skew=40n` | gear, reltol 1e-3, xtrtol 7 | stopped at 7.88656 us, step 6.25e-22 s |
| the same deck to 7.9 us, every node saved | the same | stopped at 7.88656 us, 1313 Newton iterations on the last time point |
| the core with the logic replaced by its input loads and grounded `force` lines | gear, reltol 1e-3, trtol 7 | went through 7.9 us |
| the logic's input bridge alone | gear, reltol 1e-3, xtrtol 7 | went through 7.9 us |
| input bridge and d_cosim, output bridge replaced by grounded lines | the same | went through 7.9 us |
| input bridge, d_cosim, and the output bridge fed a static low instead of d_cosim's outputs | the same | stopped at 7.88656 us, on the same 25,142 accepted points and 1313 iterations |
| input bridge and the output bridge fed a static low, no d_cosim | the same | went through 7.9 us |
| the whole deck to 14.05 us | trap, reltol 1e-3, xtrtol 7 | went through: `bad_samples` 0 of 24, write-to-load margin 98.3 ns, 114.0 uW |

The failure is repeatable to the last digit. The core alone takes almost the same steps as the run with the logic (25,139 accepted points to 7.9 us, against 25,142 to the failure at 7.887 us) and passes the failing point, so the device models alone do not cause it. At the failing point `r1` had just crossed the input bridge's threshold (from 1.19 V to 0.31 V in the last accepted step), and ngspice then cut the step by eight again and again without Newton converging, down to its smallest step. The output bridge carries no change in `convert` (`force1`, `force2` and `sdo` stay low), and what drives it does not matter, yet the run goes through without it. No single XSPICE part was enough to cause the collapse. It needed the input bridge, d_cosim and the output bridge together, and every change tried that alters the step sequence (trapezoidal integration, `xtrtol=3`, removing d_cosim or a bridge) went past the point.

## Cause and status

Cause: the logic's XSPICE interface on a ring edge under gear integration at loose tolerances. The failure depends on where the steps fall, so a bench that goes through once is not proven safe, and the exact mechanism inside ngspice was not traced. The late-skew run with `xtrtol=3`, stopped at 8.2 us, also passed 7.89 us, at about 170 CPU seconds per simulated microsecond against 90 with `xtrtol=7`.

Fix: open. The long benches of the core with its logic (`convert`, `tester`, the ramp) keep gear at `reltol=1e-3` and `xtrtol=7` until one option set has been run through the late-skew case and the ramp at every corner. Trapezoidal integration went through the late-skew case at `tt` in 576 s of wall time on one thread, about 41 s per simulated microsecond. The 100-period ramp (52.05 us) went through at `tt` with the gear options of `convert` on commit 4ff7bba. A `convert` or `tester` run that stops this way gives no figure, so its row fails. The CI run on commit 0aea4d1 went through at all four corners for both benches.
