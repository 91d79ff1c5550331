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

## Runs with the long-bench options

These runs were made on commit f411844 (the enable and the hold devices added, the earlier bias bank), one thread each, with the ramp of `tests/cases/ramp100.txt`.

| Run | Options | Result |
|---|---|---|
| `make skew`, `tt`, `tin` 40 ns early and late | trap, reltol 1e-3, xtrtol 7 | both went through, `bad_samples` 0 of 24 |
| `make skew`, `ss_cold`, early and late | the same | both went through, `bad_samples` 0 of 24 |
| `make ramp`, `ss_cold` | the same | went through, `bad_samples` 0 of 100 |
| `make ramp`, `ss_hot` | the same | went through, `bad_samples` 1 of 100 (one `tin2` pulse did not start on the second `r1` edge after `tin_b` fell) |
| `make ramp`, `tt` | the same | stopped at 32.4084 us, step 6.25e-22 s |
| `make ramp`, `ff_hot` | the same | stopped at 29.6435 us, step 6.25e-22 s |
| the `ff_hot` ramp deck | trap with `xmu=0.4` | stopped at 0.872 us |
| `make ramp`, `ff_hot` | trap, reltol 1e-3, xtrtol 3 | stopped at 35.3409 us |
| the `ff_hot` ramp deck | gear, reltol 1e-3, xtrtol 7 | went through, `bad_samples` 0 of 100, write margin 114.6 ns |

The deterministic gear failure at 7.88656 us (the circuits of commit eaad564) was rerun with d_cosim's input queue raised from 128 to 100,000 entries and stopped at the same point, so a queue overflow, which makes d_cosim cut the step, is not the cause. With the logic's input threshold split into a band (0.45 to 0.55 of the supply), with 50 ps bridge delays, or with a 100 ps d_cosim delay, the same deck went past the point, as every change of the step sequence has done.

## NaN in the Newton solution

`tester` at `ss_hot` stopped with "Timestep too small" (step 6.25e-22 s, cause unrecorded) at 12.3301 us in CI on commit c43ca77, and the same run here stopped at the same time, so the failure is repeatable. The runs below used that commit's circuits at `ss_hot`, one thread each. The first line is `signoff sim signoff/hoot.toml tester --corner ss_hot --samples 0`; the others are its deck run with ngspice in a scratch folder and stopped shortly after the time of interest.

| Run | Solver | Result |
|---|---|---|
| `tester`, d_cosim delay 10 ps | Sparse | stopped at 12.3301 us |
| the same deck with d_cosim delay 1 ns | Sparse | stopped at 11.1948 us |
| delay 1 ns, `set ngdebug` | Sparse | stopped at 11.1948 us, "non-convergence, node iref is nan" on each attempt |
| delay 1 ns, input limiting of the code models off (`convstep` and `convabsstep` 1000) | Sparse | stopped at 2.12088 us |
| delay 1 ns, to 11.25 us | KLU | went through |
| delay 1 ns, input limiting off, to 2.4 us | KLU | went through |
| delay 10 ps, to 12.45 us | KLU | went through |
| `tester`, delay 1 ns, whole bench | KLU | went through, `count_error` 0.686 counts |

With d_cosim's output delay longer than the largest step, d_cosim never cuts back an accepted step, and the run still stopped, so d_cosim's breakpoints are not the cause. ngspice checks the nodes in order and names only the first NaN it meets, so `iref` (the first node after the supply) says nothing about where the NaN arose.

KLU is not the cure either. In the CI run of commit 3313bc7 (`.ci/run` in a fresh clone, drawn pair with its second dummies, `convert` and `tester` with KLU), `convert` at `ss_cold` stopped at 5.05437 us as `r1` began to rise, and its deck with `set ngdebug` showed the same NaN. The same deck went past 5.2 us with Sparse, with KLU and `xtrtol=3`, and with KLU and `rshunt=1e12`. The kit's PSP103 source has no `$limit`, so ngspice applies no voltage limiting to the MOSFETs' Newton iterates, and a step that carries a whole `r1` edge may take an iterate far enough out to overflow. That is a likely cause, not a traced one.

## Cause and status

Each stop ended with Newton failing even at the smallest step with no node named, because a NaN had entered the Newton solution, so every smaller step failed too. Every change that alters the step sequence (trap, `xtrtol=3`, the solver, removing d_cosim or a bridge) moves the point at which that happens, which is why each of them once seemed to help.

The CI run of commit 0af6911 (`convert` with Sparse, `tester` with KLU) stopped twice more: `convert` at `tt` at 7.13609 us and `tester` at `ss_hot` at 21.2363 us, during the shift-out. The other six long runs went through. Two points in 8 runs of 14 to 22 us each is about one stop per 70 us simulated, with either solver.

## Where the NaN comes from

The stop of `convert` at `tt` in the CI run of 0af6911 was rerun from that run's folder (the deck cut at 7.2 us, ngspice 45, one thread) under gdb, with the processor set to trap the first invalid floating-point operation. The stop is repeatable: each rerun ended at 7.13609 us with step 6.25e-22 s.

- **First invalid operation.** It was a square root of -3.7e-8 in the PSP103 model (`eval_0` of the kit's `psp103.osdi`), evaluating `xcore.xqnp.xm32` for the attempted time point 7.13646 us. The form `sqrt(1 - x)` with `x` just above 1 matches the junction model's `1 - sqrt(1 - two_psistar/vbi_minus_vjsrh)`, where rounding lets the ratio pass 1 once the junction voltage is of order 1e7 V.
- **The iterate behind it.** The Newton iterate that the model was evaluated at was far out of range. About a hundred nodes stood between 10 V and 8e7 V, most of them in the propagator (`q1_dly_b` at -6.5e7 V, the gates around `q1`), with `rst_n` at -6.1e6 V and the supply branch current at 1e93 A. A current of 1e93 A can only come from an exponential evaluated far outside the rails in the iterate before, so the run had already left the range for at least two iterations before the NaN. The node indices were named by matching the solution vector, read from the model's `prev_solve` argument, against a `save all` run of the same deck.
- **Why the run cannot recover.** Once the solution holds a NaN, every later attempt starts from it, which is why the step is cut down to its smallest value without converging.

So the cause is a Newton iterate thrown far past the rails, which the kit's PSP103, having no `$limit`, does not hold back as SPICE's own MOSFET models do with their voltage limiting.

## How far the iterates go

The same deck was run for 4 us (`tran` to 4 us) under gdb with a breakpoint after each load of the circuit. At each Newton iteration it read the iterate and logged the largest node voltage beyond 2 V. Each variant differs from the long-bench options (gear, reltol 1e-3, xtrtol 7, step cap 0.5 ns) in the settings that its row names. The runs shared a loaded machine, so the iteration count, not the time, gives the cost.

| Variant | Newton iterations | Time points | Iterations with a node beyond 5 V / 10 V / 20 V | Largest |
|---|---|---|---|---|
| long-bench options, cap 0.5 ns | 75,915 | 15,393 | 216 / 65 / 14 | 222 V |
| trap | 47,355 | 8,907 | 289 / 85 / 33 | 76 V |
| xtrtol 3 | 104,085 | 24,037 | 158 / 22 / 5 | 274 V |
| reltol 3e-4 | 119,796 | 28,543 | 120 / 4 / 0 | 19 V |
| trap, cap 0.25 ns | 69,516 | 16,685 | 56 / 8 / 4 | 168 V |
| cap 0.25 ns | 79,387 | 18,465 | 64 / 5 / 0 | 15.7 V |
| cap 0.2 ns | 88,629 | 21,948 | 14 / 1 / 0 | 11.8 V |
| cap 0.15 ns | not finished | | 22 / 9 / 3 in the first 100,000 iterations | 26.9 V |

The excursions sit on the nodes with the fastest edges: `r1` and `r2` (up to 8 V), the propagator's flip-flop nodes (up to 20 V) and the drivers. Iterates tens of volts out came back in these runs, so the stops need a rarer, larger excursion. Trap is cheaper but throws the iterates further, and a tighter tolerance costs more than a step cap for a worse tail. The tail is a sample of rare events, not a smooth function of the cap: the 0.15 ns run, stopped after 100,000 iterations, had an iterate at 26.9 V, further out than any in the finished 0.2 ns and 0.25 ns runs. So the table supports a cap of 0.2 to 0.25 ns against 0.5 ns, not a ranking among the small caps.

## Fix

The long benches of the core with its logic (`convert`, `tester`, `ramp`) and `start_en` cap the step at 0.2 ns (`tran 0.2n ... 0 0.2n`), for 17% more Newton iterations than the 0.5 ns cap. At that cap no iterate went past 11.8 V in 4 us, against 222 V before. `tester` is back on Sparse, so that the long benches share one option set. `startup` caps its fast ramp at 0.25 ns. Its slow ramp keeps steps of up to 20 ns, because a 0.2 ns cap over the 10 us of the ramp would cost about as much again as the whole bench.

Status: mended by measurement, not proven. The cap shrinks the tail of the excursions by more than an order of magnitude, but nothing bounds an iterate, so a stop remains possible. The CI run of commit 3e61a8e, the first with the cap, went through all four `convert` and all four `tester` runs (144 us of the core with its logic), where the runs before it stopped about once per 70 us. `signoff/pending` keeps `review_timestep` open, because one clean run does not bound the risk.
