# Recorded runs

The runs below are too long for CI. Each was run once on the commit named, and its result is written here as it came, failures too.

**Skew of `tin` against `ck` (design review findings 2 and 16).** `make skew` runs `convert` with `tin` 40 ns early and 40 ns late at `tt` and at `ss_cold`. On commit 648cade (gear at reltol 1e-3, xtrtol 7) all four runs went through with `bad_samples` 0 of 24. The smallest write-to-load margins were 191.4 ns (early) and 101.8 ns (late) at `tt`, and 189.1 ns and 105.6 ns at `ss_cold`. The largest `tin2` width errors were 0.43 ns and 0.62 ns. On commit f411844, with trap in place of gear, the same four runs also went through, with margins of 177.9 and 97.5 ns at `tt` and 185.4 and 103.5 ns at `ss_cold`.

**The 100-period ramp at four corners (finding 16).** `make ramp` runs the ramp of `tests/cases/ramp100.txt` (100 periods from 5 ns to 250 ns after two warm-up periods, 52.05 us) at the four corners side by side. On commit 648cade (schematic pair without wire loads, as in the skew runs), with gear at reltol 1e-3 and xtrtol 7, it took 15,692 CPU s for the four corners (about 65 to 70 minutes each, with up to ten runs sharing the 8 cores). `ss_hot` went through with `bad_samples` 0 of 100, a write margin of 152.2 ns and a largest `tin2` width error of 0.71 ns. `tt` and `ss_cold` went through with `bad_samples` 1 of 100 each (write margins 141.0 ns and 146.3 ns). In both bad samples `tin_b` fell just before an `r1` edge (55 ps before it at `tt`, 217 ps at `ss_cold`), the propagator's flip-flops, still coming out of their clear, did not take that edge, and `tin2` rose on the third edge instead of the second. The counts agreed with the waveforms in both, so the converter saw the input as about 0.2 ns later, which the model must carry as an aperture of the propagator. `ff_hot` stopped with "Timestep too small" at 33.1682 us. On commit f411844 with trap, `ss_cold` went through with `bad_samples` 0, `ss_hot` had one bad sample of the same kind, and `tt` and `ff_hot` stopped with "Timestep too small". Gear went through the `ff_hot` ramp on the circuits of f411844, with `bad_samples` 0 and a write margin of 114.6 ns.

**Inverter-limited rings (finding 3).** `signoff sim records/hoot_records.toml rings_limit --corner ss_cold --samples 0` (one corner of `make rings-limit`) ran on the schematic pair of commit f411844: 87.3 MHz with the starving sources bypassed, 2.9 times the fast state of the extracted pair at `ss_cold` (30.5 MHz), against the plan's 1.5.

**Time-step failures.** `doc/notes/timestep-at-ring-edge.md` lists every run that stopped with "Timestep too small" and the reruns made to find the cause. Traced under gdb, the stop of `convert` at `tt` in the CI run of 0af6911 began with Newton iterates far past the rails (nodes of the propagator at up to 8e7 V), which the kit's PSP103, having no `$limit`, does not hold back, until its junction model took the square root of a negative number. In 4 us of `convert` with the 0.5 ns step cap the iterates went as far as 222 V past the rails; with a 0.2 ns cap no further than 11.8 V, for 17% more Newton iterations. The long benches now use that cap and Sparse alone, and the CI runs of 3e61a8e, d784ca7 and 37706b2 each went through all eight of their `convert` and `tester` runs (142 to 144 us of the core with its logic in each CI run). Nothing bounds an iterate, so the risk stays listed in `signoff/pending` (`review_timestep`).

**Pulling of ring 1 by ring 2 (finding 10 of the project's own review).** `make pulling` runs the extracted pair at `tt` with both rings slow, reltol 1e-5 and 5 Ohm in the supply, and prints the largest change of ring 1's frequency against ring 2's phase: 372 ppm, against 173 ppm from a control run in which nothing joins the rings. The control's scatter shows that 0.6 us does not settle a ring started from an initial condition, so the figure holds only to about a factor of two.

**Crossings.** `make crossings` ran on commit 5734e00 (extracted pair, `startup` still at reltol 1e-3) at three crossings of the specification's ranges. Every row that those benches feed was met where a run finished. The `ff_hot_wcs` runs of `startup` and `convert` had not finished when this was written.

| Figure | `ff_hot_low` (ff, 1.08 V, 85 C) | `ss_cold_bcs` (ss, 1.08 V, -40 C, bcs passives) | `ff_hot_wcs` (ff, 1.32 V, 85 C, wcs passives) |
|---|---|---|---|
| `rj_pct` (%) | 0.0376 | 0.0318 | 0.0333 |
| Bias noise, fast / slow (ppm) | 33.4 / 38.1 | 32.9 / 37.2 | 33.7 / 38.1 |
| `f_min_mhz` / `ratio_min` | 20.39 / 1.600 | 19.79 / 1.536 | 16.08 / 1.658 |
| `start_ns` / frequency after start (MHz) | 120.2 / 32.3 | 164.0 / 30.3 | not finished |
| Supply current after `en` falls (uA) | 0.51 | 0.0026 | not finished |
| `convert`: `bad_samples` / power (uW) | 0 of 24 / 108.6 | 0 of 24 / 77.7 | not finished |

## CI runs

CI runs `.ci/run`, which builds everything, runs `make test`, runs `signoff run` on `signoff/hoot.toml` and, beside it from the start, on `signoff/hoot_rings.toml`, and prints `signoff/pending`. Each run below was made on a fresh clone with an empty `HOME`.

| Commit | Wall time | Result | Notes |
|---|---|---|---|
| d77c4e2 | 4,725 s (78.8 min) | exit 0, `SIGNOFF PASS` on both configurations | the benches' logged commands through one function; the same figures as f788ee4 |
| f788ee4 | 4,372 s (72.9 min) | exit 0, `SIGNOFF PASS` on both configurations | first with `logic`, `flow` and `sensitivity`; nothing else running on the machine |
| 169708f | 4,666 s (77.8 min) | passed | landing run |
| 16c8779 | 4,184 s (69.7 min) | passed | landing run |
| 1a18d94 | 6,149 s (102.5 min) | exit 0 | first with `model` and `agree`; two other simulations shared the machine for its first 50 minutes |
| 01321f6 | 34 min | exit 0 | same figures as 37706b2 to the last printed digit |
| 37706b2 | 35 min | exit 0 | nothing else running on the machine |
| d784ca7 | 53 min | every long run went through | exit status not recorded here |
| 3e61a8e | 66 min | every long run went through | exit status not recorded here |
| 3313bc7 | 87 min | failed | time-outs and one time-step stop, on a machine loaded by two other simulations |
| 0af6911 | 57 min | failed | two time-step stops (step cap 0.5 ns, `startup` at reltol 1e-4) |
| 0aea4d1 | 58 min | not recorded here | circuits before the enable, the new bias bank and the drawn pair |
| e545027 | 29 min | not recorded here | as 0aea4d1 |

In the CI run of f788ee4, `signoff/hoot.toml` ended in `SIGNOFF PASS` after 4,315 s: all 26 rows met at every corner and sample (the spec check took 3,973 s) and its three planted faults caught (341 s), with `logic_bench` 0, `logic_reset` 0, `setup_slack` 4.51 ns, `hold_slack` 0.10 ns, `route_violations` 0, `agree_phase` 0.0131 cycles and the lowest SNDR 64.43 dB. `signoff/hoot_rings.toml` ended in `SIGNOFF PASS` after 181 s, its planted layout fault caught. Only the project's own `review_` rows stood in `signoff/pending`.

In the CI run of 1a18d94, `signoff/hoot.toml` ended in `SIGNOFF OPEN` after 6,076 s, with only the logic bench's and the flow's rows open, every other row met at every corner and sample, and both planted circuit faults caught. `signoff/hoot_rings.toml` ended in `SIGNOFF PASS` after 351 s. The `agree` runs started 37 minutes in, once the rows before them had started their runs, and set the end.

In the CI run of 37706b2, `signoff/hoot.toml` ended in `SIGNOFF OPEN` after 2,067 s, with every transistor row met at every corner and sample, only rows listed in `signoff/pending` open, and the planted circuit fault caught. `signoff/hoot_rings.toml` ended in `SIGNOFF PASS` after 225 s, its planted layout fault caught. The four `tester` runs, the longest, started 7.6 minutes in and took 24 to 25 minutes each. The runs of every bench at every corner and sample added up to about 250 CPU minutes. Two changes brought CI down from the 53 and 66 minutes of the CI runs of d784ca7 and 3e61a8e (`doc/notes/ci-time.md`): the benches simulate the drawn pair with its parallel fingers merged, which saves 20% of the time under CI's load in a side-by-side run, and the pair's configuration runs beside the core's. The rest of the gain is the machine, which ran the same unmerged deck 1.4 to 1.5 times faster than in those two runs. On a machine as slow as then, CI would have taken about 49 to 52 minutes.
