# HOOT

HOOT is a second-order frequency-shift-oscillator time-to-digital converter macro on IHP SG13G2 (sg13_lv devices, 1.2 V). It turns the high time of a pulse-width input `tin` (5 to 250 ns in each 500 ns period of the 2 MHz sample clock `ck`) into counts with about 10 bits of resolution in a 20 kHz band. Two matched 17-stage current-starved rings with long-gate inverters do the conversion. Ring 1 runs slow while `tin` is high, a propagator of two dynamic flip-flops passes its residue to ring 2 as the pulse `tin2`, and edge counters in each ring's clock domain give `D1`, `DB1` and `D2`. The long-gate inverters keep ring 1's cycle jitter low, because that jitter is not noise-shaped and sets the converter's floor.

```
                       iref ──► hoot_bias
                                 │      │
                            vbn1 vbp1  vbn2 vbp2
                                 ▼      ▼
 tin ─► hoot_buf ─ tin_b ─► hoot_drive ─ fast1 ─► hoot_rings ◄─ fast2 ─ hoot_drive ◄─ tin2
                     │                         r1 │    │ r2                          ▲
                     │ clear                      ▼    ▼                             │
                     └───────────────────────► hoot_qnp ──────────── tin2 ───────────┤
                                                  │    │                             │
 ck ──► hoot_buf ─ ck_b ──────────────────────► logic: counters, tester ◄────────────┘
                                                  │
                                  d1, d2, db1, ovr, sdo, force1, force2
```

## Results

Every figure below comes from the schematic (xschem netlists with estimated wire loads). No layout is drawn yet and the model is not built, so no figure comes from an extracted layout or from the model. The first table was made by `signoff sim signoff/hoot.toml BENCH --corner tt` on commit a9ce53c.

| Figure | Limit | Typical (`tt`) | Bench |
|---|---|---|---|
| Samples that disagree with the waveforms (`bad_samples`) | 0 | 0 of 24 | `convert` |
| Analog power | at most 150 uW | 114 uW | `convert` |
| Smallest margin from a ring-domain write to the `ck_b` load | | 137 ns | `convert` |
| Tester counts against frequency times window (16-period hold) | within 1 count | 0.36 counts | `tester` |
| Ring frequency, slow / fast (tester counts over 8 us) | at least 12 MHz | 17.7 / 29.2 MHz | `tester` |
| First-ring relative cycle jitter (`.noise` estimate, one stage) | at most 0.05% (stretch 0.03%) | 0.033% | `ring_noise` |
| In-band relative current noise of a ring's bias (100 Hz to 20 kHz) | plan budget 30 ppm, either state | 41.6 ppm | `ring_noise` |
| Start-up, ramp end to full swing of both rings | at most 1000 ns | 446 ns | `startup` |

The second table comes from one run of `.ci/run` (`signoff run signoff/hoot.toml`) in a fresh clone of commit 0aea4d1, whose circuits equal those of a9ce53c. It covers the four corners of `signoff/hoot.limits.toml`.

| Figure | Limit | `tt` | `ss_cold` | `ss_hot` | `ff_hot` |
|---|---|---|---|---|---|
| Ring 1 slow / fast (MHz) | at least 12 | 18.0 / 29.5 | 19.3 / 29.9 | 20.0 / 30.8 | 14.9 / 24.9 |
| Ring 2 slow / fast (MHz) | at least 12 | 17.9 / 29.7 | 19.2 / 30.0 | 19.9 / 30.8 | 14.8 / 25.0 |
| Fast over slow, lower ring | at least 1.3 | 1.64 | 1.55 | 1.54 | 1.67 |
| Inverter-limited frequency over fast state (`inv_margin`) | plan: at least 1.5 | 3.20 | 2.94 | 2.10 | 3.88 |
| First-ring relative cycle jitter (%) | at most 0.05 | 0.033 | 0.029 | 0.031 | 0.037 |
| Bias noise in band (ppm) | plan: 30 | 41.6 | 44.1 | 41.3 | 39.9 |
| Start-up (ns) | at most 1000 | 446 | 444 | 476 | 450 |
| Ring 1 / ring 2 after start (MHz) | project row: at most 60 | 19.6 / 13.8 | 20.6 / 14.8 | 19.9 / 14.6 | 16.7 / 11.8 |
| `convert`: samples that disagree (`bad_samples`, of 24) | 0 | 0 | 0 | 0 | 0 |
| `convert`: smallest write-to-load margin (ns) | | 137 | 147 | 149 | 118 |
| `convert`: largest `tin2` width error (ns) | 1 | 0.42 | 0.60 | 0.69 | 0.34 |
| `convert`: analog power (uW) | at most 150 at `tt` | 114 | 79 | 87 | 155 |

The jitter is an estimate from `.noise`, because ngspice devices make no noise in a transient run. The bias noise misses the plan's budget, which was 35 ppm when these runs were made and is now 30 ppm in both ring states (only the fast state is printed yet). It is not a row of the specification, but it enters the model's SNDR, so the bias bank must be improved before the model is built.

## Getting started

You need the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice 45 with OSDI and XSPICE, xschem, Verilator, Icarus Verilog and the project's sign-off tool `signoff`. Only a `signoff run` whose last line is `SIGNOFF PASS` is signed off. A run that ends in `SIGNOFF OPEN` has every open item listed in `signoff/pending`.

Run the main bench (the converter on transistors with its logic, at the typical corner):

```
make sim-tt
```

Run the tests (the waveform measurements and the logic's unit tests). The first run installs pytest if it is missing:

```
make test
```

CI runs `.ci/run`, which builds everything, runs `make test`, runs `signoff run` on every configuration in `signoff/` and prints `signoff/pending`. One run of `.ci/run` in a fresh clone of commit 0aea4d1 with an empty `HOME` took 58 minutes on 8 cores (3458 s of it in `signoff run`), which is past the 30 minutes that CI aims at, because `convert` and `tester` simulate the whole core with its logic for 14 us and 22 us at four corners. It ended in `SIGNOFF OPEN` with 12 of 22 rows met and the other 10 listed in `signoff/pending`. A second run, in a fresh clone of commit e545027 (circuits and options equal to 0aea4d1), took 29 minutes (1743 s, 1711 s of it in `signoff run`) and ended the same way, with every figure of the table above the same to its printed digits. Each run of one bench at one corner used one thread, and their wall times in that run were 360 to 448 s for `rings`, 2 to 4 s for `ring_noise`, 70 to 90 s for `startup`, 774 to 812 s for `convert` and 877 to 1093 s for `tester`. Its `convert` at `tt` took 812 s against the 1264 CPU seconds of the first run, so the run time of CI depends strongly on the machine it gets.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells (`hoot_bias`, `hoot_stage`, `hoot_rings`, `hoot_qnp`, `hoot_drive`, `hoot_buf`) and their symbols |
| `spice/` | hand-written levels above the leaf cells (`hoot_ring`, `hoot_core`) and the logic's d_cosim wrapper |
| `rtl/` | the counters and tester mode in SystemVerilog |
| `benches/` | ngspice testbenches |
| `scripts/` | waveform measurements used by the benches, and record runs |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `records/` | configuration of the long runs recorded below |
| `doc/` | design review and design notes |

## Benches

| Bench | What runs | Figures |
|---|---|---|
| `rings` | core with `test` high and static forces, each state for 0.5 us | `f_min_mhz`, `ratio_min`, each ring's frequency in each state, `f_inv_mhz` and `inv_margin` |
| `ring_noise` | `.noise` on one stage at its switching point fed by `hoot_bias`, and on `hoot_bias` with a ring's load | `rj_pct`, `bias_noise_ppm` |
| `startup` | core with a 100 ns supply ramp | `start_ns`, each ring's frequency after start |
| `convert` | core and logic, a 1 us preamble, two warm-up periods and 24 periods of a staircase with 5 ns and 20 ns steps | `bad_samples`, `analog_power_uw`, `write_margin_ns`, `tin2_width_error_ns` |
| `tester` | core and logic in tester mode with the 16-period hold, counts shifted out on `sdo` | `count_error` and the four counts |

`bad_samples` counts the samples after the first two in which `D1`, `D2` or `DB1` differs from the edges counted off the waveforms, in which `ovr` is set, or in which the width of `tin2` differs by more than 1 ns from its reconstruction `(DB1 + q1)/F_F1`. A `tin2` pulse that does not start on the second `r1` edge after `tin_b` falls also counts as bad.

## Input timing

`tin` must rise within 40 ns of `ck`, either way. Both counts run from one rise of `tin_b` to the next, so the period of `tin` must equal the period of `ck` from one sample to the next. A rising edge that wanders by 40 ns at 10 kHz changes the period by up to 1.26 ns and reads as about 14 codes of signal. Ending the counts on `ck_b` instead is still open (listed in `signoff/pending`).

## Recorded runs

These runs are too long for CI. Each was run once on the commit named, and its result is written here as it came, failures too.

**Skew of `tin` against `ck` (design review finding 2).** `make skew` runs `convert` at `tt` with `tin` 40 ns early and 40 ns late (`signoff sim signoff/hoot.toml convert --corner tt --at skew=-40n,40n`), on the schematic at commit a9ce53c. With `tin` 40 ns early, `bad_samples` was 0 of 24 and the smallest margin from a ring-domain write to the `ck_b` load was 188 ns. With `tin` 40 ns late, ngspice stopped at 7.89 us with "Timestep too small", so that run gave no figure. The late run, repeated with the same command on commit 4ff7bba (circuits equal to a9ce53c), stopped at the same time, 7.88656 us. The same deck with trapezoidal integration in place of gear, all else equal, went through with `bad_samples` 0 of 24 and a smallest write-to-load margin of 98.3 ns. `doc/notes/timestep-at-ring-edge.md` has these runs and what they show of the cause.

**CPU time of the whole core (design review finding 6).** The core with its logic costs about 90 CPU seconds per simulated microsecond at `tt` and at `ss_cold`: the `convert` runs (14.05 us) of the CI run on commit 0aea4d1 took 1264 s at `tt` and 1241 s at `ss_cold`, read from `ps` every 20 s while CI ran on 8 loaded cores. An earlier `signoff sim signoff/hoot.toml convert --corner tt` took 1561 s (111 s per us), so the figure moves by about 20% with the load of the machine. `make cpu-time` repeats the measurement at both corners. `tester` (21.9 us) took 36 minutes at `tt`, so its `minutes` is 50, and `convert` has 40. The `rings` bench cost about 11 minutes a run in that CI run (6 to 7.5 minutes in the run on e545027) because the inverter-limited pair doubles its device count.

**One 100-period ramp at `tt`.** `make ramp` ran the ramp of `tests/cases/ramp100.txt` (100 periods from 5 ns to 250 ns after two warm-up periods, 52.05 us in all) through the core with its logic on commit 4ff7bba, whose circuits equal those of a9ce53c, with the options of `convert`. It took 3438 CPU seconds, 66 CPU seconds per simulated microsecond, while one to four other single-thread ngspice runs shared the 8 cores. It went through without a time-step failure, with `bad_samples` 0 of 100, a smallest write-to-load margin of 136.4 ns and a largest `tin2` width error of 0.42 ns.
