# HOOT

HOOT is a second-order frequency-shift-oscillator time-to-digital converter macro on IHP SG13G2 (sg13_lv devices, 1.2 V). It turns the high time of a pulse-width input `tin` (5 to 250 ns in each 500 ns period of the 2 MHz sample clock `ck`) into counts with about 10 bits of resolution in a 20 kHz band. Two matched 17-stage current-starved rings with long-gate inverters do the conversion. Ring 1 runs slow while `tin` is high, a propagator of two dynamic flip-flops passes its residue to ring 2 as the pulse `tin2`, and edge counters in each ring's clock domain give `D1`, `DB1` and `D2`. The output filter forms `y = K D1 - Δ(D2 + K DB1)`, which cancels ring 1's residue and leaves ring 2's shaped twice. The long-gate inverters keep ring 1's cycle jitter low, because that jitter is not noise-shaped and sets the converter's floor.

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
 ck ──► hoot_buf ─ ck_b ──────────────────► logic: counters, tester, filter ◄────────┘
                                                  │
                     d1, d2, db1, code, valid, ovr, sdo, force1, force2
```

## Results

The leaf cells `hoot_bias`, `hoot_qnp`, `hoot_drive` and `hoot_buf` are simulated from their schematics. `hoot_stage` and `hoot_rings` are drawn by `layout/hoot_rings.py` and simulated from their extracted netlists (capacitance only), so the ring frequencies, the start-up and the converter runs below include the drawn pair's wiring. The benches simulate Magic's extraction with each transistor's parallel fingers merged into one instance (`make extracted`, `doc/notes/ci-time.md`), which is the same circuit with 18% fewer device evaluations in the core. The real-number model (`model/`) runs the same logic as the transistors and takes its ring frequencies, cycle jitter and bias noise from `rings` and `ring_noise` at its own corner; figures from it say so. Unless a figure names another run, it comes from the run of `.ci/run` in a fresh clone of commit 37706b2 (called the CI run of 37706b2 below), whose circuits, netlists and simulator options are those of this commit. Against the CI run of 3e61a8e, which simulated Magic's netlists with every finger apart, the ring frequencies moved by 0.26% at most, the jitter estimates by 1% at most and the settling times by 64 ns at most. The devices are the same, so these are the integration errors of runs stepped differently: rerun at reltol 1e-5, the two netlists gave `rings` frequencies within 0.012% of each other at `tt` (`doc/notes/ci-time.md`). The tester's count errors moved with its earlier clock.

![The drawn ring pair](doc/hoot_rings.png)

Each row of the drawn pair holds a tied-off dummy stage, the 17 stages of its ring, a second dummy and the tap buffer, and a grounded shield runs between the rows. The drawn pair alone (`signoff run signoff/hoot_rings.toml`, extracted, bench `pair`) ended in `SIGNOFF PASS` in the CI runs of 0af6911, 3e61a8e and 37706b2: zero DRC errors, an LVS match of `hoot_rings` (388 devices) and `hoot_stage` (10 devices), and the lowest frequency at each corner below. `hoot_stage` covers 142.0 um2 and `hoot_rings` 5,524 um2. Each ring node carries 5.65 to 5.67 fF of wiring (15.27 fF on `n16`, which has the return wire).

| Figure | Limit | `tt` | `ss_cold` | `ff_hot` |
|---|---|---|---|---|
| Ring 1 slow / fast (MHz), extracted pair | | 19.18 / 31.19 | 19.81 / 30.49 | 16.15 / 26.75 |
| Ring 2 slow / fast (MHz), extracted pair | | 19.14 / 31.24 | 19.78 / 30.53 | 16.11 / 26.81 |
| Lowest frequency (`f_min_drawn`) | at least 12 MHz | 19.14 | 19.78 | 16.11 |
| Fast over slow, lower ring | | 1.626 | 1.539 | 1.657 |

`ring_noise` (extracted stage, schematic bias bank, each state scaled by the ring's own frequency at the corner) gives:

| Figure | Limit | `tt` | `ss_cold` | `ss_hot` | `ff_hot` |
|---|---|---|---|---|---|
| Relative cycle jitter, fast / slow state (%) | at most 0.05 (stretch 0.03) | 0.0358 / 0.0330 | 0.0317 / 0.0305 | 0.0346 / 0.0342 | 0.0337 / 0.0302 |
| Bias noise in band, fast / slow state (ppm) | plan: 30 | 33.3 / 37.7 | 34.1 / 38.2 | 33.2 / 38.0 | 34.0 / 38.4 |

The jitter is an estimate from `.noise`, because ngspice devices make no noise in a transient run. The bias noise misses the plan's budget of 30 ppm in both states (listed in `signoff/pending`). The stages' own PMOS starving legs dominate it. Longer legs (L = 2 um PMOS, 4 um NMOS), drawn and extracted, brought it to 25.5 to 28.5 ppm, but their drain capacitance nearly doubled the fast ring frequency and raised the jitter estimate to 0.067 to 0.093% (`doc/notes/stage-leg-charge.md`), so the stage keeps its former legs.

The core's benches (extracted pair, schematic leaf cells) gave:

| Figure | Limit | `tt` | `ss_cold` | `ss_hot` | `ff_hot` | Bench |
|---|---|---|---|---|---|---|
| Ring 1 slow / fast (MHz) | at least 12 | 19.19 / 31.20 | 19.82 / 30.51 | 21.16 / 32.32 | 15.89 / 26.35 | `rings` |
| Ring 2 slow / fast (MHz) | at least 12 | 19.15 / 31.25 | 19.78 / 30.55 | 21.14 / 32.34 | 15.85 / 26.40 | `rings` |
| Fast over slow, lower ring | at least 1.3 | 1.626 | 1.539 | 1.527 | 1.658 | `rings` |
| Start-up, `en` rise to full swing of both rings (ns) | at most 1000 | 66.3 | 95.0 | 85.0 | 53.1 | `startup` |
| Ring frequency after start, both forced fast (MHz) | project row: at most 60 | 30.89 | 30.29 | 31.98 | 29.23 | `startup` |
| Settling to 0.1% after `en` rises, ring 1 / ring 2 (ns) | | 2446 / 2478 | 2342 / 2342 | 2936 / 2905 | 2552 / 2552 | `startup` |
| Supply current 1 us after `en` falls, largest of four drops (uA) | | 0.032 | 0.0028 | 0.041 | 0.66 | `startup` |
| Samples that disagree with the waveforms | 0 | 0 of 24 | 0 of 24 | 0 of 24 | 0 of 24 | `convert` |
| Analog power (uW) | at most 150 at `tt` | 114.2 | 77.5 | 86.9 | 155.9 | `convert` |
| Smallest write-to-load margin (ns) | | 144.8 | 148.2 | 157.3 | 123.3 | `convert` |
| Tester counts against frequency times window (16-period hold) | within 1 count | 0.86 | 0.25 | 0.34 | 0.57 | `tester` |

Every long run of the CI runs of 3e61a8e, d784ca7 and 37706b2 went through, with the step cap of 0.2 ns (see Time-step failures under Recorded runs). The rings reach their frequencies sooner after `en` with the bias bank's line boost (`doc/notes/bias-restart-timestep.md`): the start takes 53 to 95 ns against 109 to 224 ns before it. `rings` at `ff_hot` gave 1.5% lower frequencies than before the boost, and the other corners moved by under 0.1%. `rings` measures from 60 ns to 1.16 us after the supply ramp, while `startup` shows the lines settling to 0.1% only 2.3 to 3 us after `en`, so the likely cause is that `rings` sees the lines' settling, which the boost changed; no run separated it. The drawn pair alone (`pair`), which has no bias bank, did not move. The tester's count errors stay below one count, the quantization of a count.

Over 10 mismatch samples at `tt`, `rings` gave `f_min_mhz` 19.11 to 19.20 and `ratio_min` 1.623 to 1.627 (rows `f_min_mismatch` and `ratio_mismatch` met), and `start_en` gave 28.59 to 29.32 MHz for ring 1 and 28.58 to 29.12 MHz for ring 2, the faster of the start 500 ns after `en` rises and the restart after a drop with `n16` mid-swing (rows `start_one_edge_ring1_mismatch` and `start_one_edge_ring2_mismatch` met; a three-edge start runs near 87 MHz). The frequencies are below the settled 31 MHz of `startup` because the bias lines have not settled 500 ns after `en`.

### Model and agreement

The `model` bench runs short `rings` and `ring_noise` runs at its own corner and sample, fits white and 1/f parts to each state's in-band bias noise, and runs the model with every noise term on: the tester sequence with the 256-period hold, then 20,000 samples of the specification's sine. The figures below come from the model, fed by the extracted pair and stage and the schematic bias bank (the CI run of 1a18d94, which gave the same figures to their printed digits as the `signoff sim` runs made while the bench was written).

| Figure | Limit | `tt` | `ss_cold` | `ss_hot` | `ff_hot` |
|---|---|---|---|---|---|
| SNDR, 20 kHz band (dB) | at least 58 | 65.66 | 64.45 | 64.43 | 65.41 |
| SFDR (dB) | stretch: at least 72 | 77.71 | 76.86 | 76.99 | 78.11 |
| Gain mismatch before / after calibration (%) | after: at most 1 | 0.022 / 0.022 | 9.92 / 0.029 | 11.98 / 0.066 | 3.08 / 0.026 |
| Coefficient written by the tester (Q0.12) | | 1589 | 1446 | 1420 | 1640 |
| Noise slope, 100 to 500 kHz (dB/decade) | project row: 30 to 50 | 37.1 | 34.3 | 41.3 | 34.8 |

Over the ten mismatch samples at `tt`, the SNDR was 65.11 to 67.09 dB and the gain mismatch after calibration 0.003 to 0.066% (rows `sndr_mismatch` and `gain_mismatch_after_mismatch` met). Under the planted fault that draws the bias bank's PMOS diode at the legs' length (`tests/faults/bias_diode_area.patch`), the SNDR fell to 53.5 to 54.6 dB at the four corners, and a `signoff sim` of it at `tt` showed the bias noise at 152 ppm.

The bias noise sets the SNDR. Rerun with each term alone at `tt`, quantization gives 74.3 dB, the cycle jitter about 72 dB and the bias noise 65.9 to 66.7 dB (`doc/notes/model-noise-terms.md`). In-band supply noise acts as the bias noise does: 70 uV rms took the SNDR at `tt` to 59.3 to 60.2 dB at the sensitivities of design review finding 21. The pull of ring 1 by ring 2 recorded on the extracted pair (372 ppm) moved the mean SNDR by -0.10 dB over 20 seeds, so `model` runs without it (`doc/notes/model-pulling.md`). The propagator's aperture is left out of `model` (about 0.2 ns on 0.4% of the samples, near -99 dB in band). The slope reads 34 to 41 dB a decade, against 37.5 for pure second-order shaping over that range; ring 1's unshaped jitter and bias noise lift its low end, which is the likely reason it falls below that at three corners, though no run separated it.

The `agree` bench runs the core with its logic over the 100-period ramp of `tests/cases/ramp100.txt` on transistors, in two halves side by side, and the model with jitter off on the same halves. The model takes its frequencies and delays from a short run at the ramp's simulator options, and both ring phases are re-read from the transistor run at every rise of `tin_b`. The figures below come from `signoff sim` of `agree` at the four corners on the circuits, benches and simulator options of commit 1a18d94 (extracted pair, schematic leaf cells; a scratch copy of the tree, 59 minutes of wall time with ten to twelve simulations sharing the 8 cores), and the CI run of 1a18d94 gave the same count and phase errors.

| Figure | Limit | `tt` | `ss_cold` | `ss_hot` | `ff_hot` |
|---|---|---|---|---|---|
| Largest count difference, `D1` or `D2`, model against transistors | at most 1 | 0 | 0 | 1 | 1 |
| Largest phase error of either ring at a rise of `tin_b` (cycles) | project row: at most 0.02 | 0.0131 | 0.0064 | 0.0098 | 0.0117 |
| Late launches of the propagator / aperture handed to the model (ns) | | 1 / 0.090 | 0 / 0 | 1 / 0.119 | 0 / 0 |
| Smallest gap of an on-time launch (ns) | | 1.158 | 0.356 | 1.206 | 0.285 |
| Samples that disagree with the waveforms (of 100) | | 1 | 0 | 1 | 0 |
| Analog power over the ramp (uW) | | 114.3 | 77.6 | 87.0 | 155.4 |
| Smallest write-to-load margin (ns) | | 147.8 | 147.8 | 154.1 | 122.8 |
| Ring 1 slow / fast at the ramp's options (MHz) | | 19.079 / 30.984 | 19.728 / 30.351 | 21.066 / 32.090 | 15.814 / 26.196 |

The one disagreeing sample at `tt` and at `ss_hot` is the propagator's aperture: `tin_b` fell 0.090 ns and 0.119 ns before an `r1` rise, `tin2` was launched on the third rise, and the check of `convert` counts a pulse that does not start on the second rise as bad, although the counts agreed with the waveforms. The model launched no pulse late at any corner, because it runs each state at its settled frequency, while the transistor rings run about 0.5% slow in the first slow periods and 0.4% fast in the first fast periods after a change of state, which moves the model's `r1` rises at a fall of `tin_b` by up to about 0.35 ns against the transistors' (`doc/notes/agree-launch-in-model.md`). The largest count difference stayed within one count at every corner (`D1` or `D2` 1 and `DB1` 1 at `ss_hot` and `ff_hot`, none at `tt` and `ss_cold`). The phase errors stay under 0.02 cycle because the model is re-synchronised at every rise of `tin_b`. Each `agree` run took 85 to 86 CPU minutes, two ramp halves of 2,410 to 2,530 CPU s and the short run, against the plan's 55 to 60 (listed in `signoff/pending` as `review_agree_cost`).

## Getting started

You need the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice 45 with OSDI and XSPICE, xschem, Verilator, Icarus Verilog and the project's sign-off tool `signoff`. Only a `signoff run` whose last line is `SIGNOFF PASS` is signed off. A run that ends in `SIGNOFF OPEN` has every open item listed in `signoff/pending`.

Run the main bench (the converter on transistors with its logic, at the typical corner):

```
make sim-tt
```

Run the tests (the waveform measurements, the spectrum, the model's checks and the logic's unit tests). The first run installs pytest and numpy if they are missing:

```
make test
```

CI runs `.ci/run`, which builds everything, runs `make test`, runs `signoff run` on `signoff/hoot.toml` and, beside it from the start, on `signoff/hoot_rings.toml`, and prints `signoff/pending`. The CI run of 1a18d94, the first with `model` and `agree` (a fresh clone with an empty `HOME`; two other simulations shared the machine for its first 50 minutes), exited 0 after 102.5 minutes, past the 95 minutes that CI is held to and within its limit of 120. `signoff/hoot.toml` ended in `SIGNOFF OPEN` after 6,076 s, with only the logic bench's and the flow's rows open, every other row met at every corner and sample, and both planted circuit faults caught; `signoff/hoot_rings.toml` ended in `SIGNOFF PASS` after 351 s. The `agree` runs started 37 minutes in, once the rows before them had started their runs, and set the end. The CI run of 37706b2 (a fresh clone with an empty `HOME`, nothing else running on the machine) exited 0 after 35 minutes. `signoff/hoot.toml` ended in `SIGNOFF OPEN` after 2,067 s, with every transistor row met at every corner and sample, only rows listed in `signoff/pending` open, and the planted circuit fault caught; `signoff/hoot_rings.toml` ended in `SIGNOFF PASS` after 225 s, its planted layout fault caught. The four `tester` runs, the longest, started 7.6 minutes in and took 24 to 25 minutes each. A second run, on commit 01321f6 (records and one test file changed), gave the same figures to the last printed digit and exited 0 after 34 minutes (`signoff/hoot.toml` 1,989 s, `signoff/hoot_rings.toml` 218 s). The runs of every bench at every corner and sample add up to about 250 CPU minutes. Two changes brought CI down from the 53 and 66 minutes of the CI runs of d784ca7 and 3e61a8e (`doc/notes/ci-time.md`): the benches simulate the drawn pair with its parallel fingers merged, which saves 20% of the time under CI's load in a side-by-side run, and the pair's configuration runs beside the core's. The rest of the gain is the machine, which ran the same unmerged deck 1.4 to 1.5 times faster than in those two runs; on a machine as slow as then, CI would take about 49 to 52 minutes. The CI run of 0af6911 (step cap 0.5 ns, `startup` at reltol 1e-4) took 57 minutes and failed on two time-step stops; the CI run of 3313bc7, which ran both configurations side by side on a machine loaded by two other simulations, took 87 minutes and failed on time-outs and one stop. The earlier runs, on the circuits before the enable, the new bias bank and the drawn pair, took 58 minutes (commit 0aea4d1) and 29 minutes (commit e545027).

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells (`hoot_bias`, `hoot_stage`, `hoot_rings`, `hoot_qnp`, `hoot_drive`, `hoot_buf`) and their symbols |
| `spice/` | hand-written levels above the leaf cells (`hoot_ring`, `hoot_core`) and the logic's d_cosim wrapper |
| `rtl/` | the counters, the tester mode and the output filter in SystemVerilog |
| `model/` | the real-number SystemVerilog model of the analog core, with its testbench |
| `benches/` | ngspice testbenches |
| `scripts/` | waveform measurements used by the benches, the spectrum, the `model` and `agree` benches, the finger merge of the extracted netlists, and record runs |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `records/` | configuration of the long runs recorded below |
| `doc/` | design review and design notes |

## Benches

| Bench | What runs | Figures | CPU time at one corner |
|---|---|---|---|
| `rings` | core with `test` high and static forces, each state for 0.5 us, trap at reltol 1e-4 | `f_min_mhz`, `ratio_min`, each ring's frequency in each state | 118 to 136 s, the mismatch samples and the fault's runs included |
| `ring_noise` | a short run of one ring for its two frequencies, then `.noise` on one stage at its switching point in each state fed by `hoot_bias`, and on `hoot_bias` with a ring's load | `rj_pct` (the worse state), `rj_fast_pct`, `rj_slow_pct`, `bias_noise_ppm` (the worse state) and both states | 27 to 28 s |
| `startup` | core in tester mode with both rings forced fast: a 100 ns supply ramp with `en` rising 100 ns after it, then a 10 us ramp with `en` dropped at four ring phases (one with `n16` mid-swing), gear at reltol 1e-3 | `start_ns`, each ring's frequency after start, `settle1_ns`, `settle2_ns`, `pd_current_ua` | 289 to 318 s |
| `start_en` | core in tester mode with both rings forced fast: a 100 ns supply ramp, `en` rising 100 ns after it, a drop of `en` 500 ns later as ring 1's `n16` rises through mid-rail, and a restart at 1 us, gear at reltol 1e-3 with a 0.2 ns step cap; it carries the ten mismatch samples of the one-edge rows | `start_ns`, `restart_ns`, each ring's frequency after each start, `start_f1_mhz` and `start_f2_mhz` (the faster start) | 84 to 94 s at `tt` (ten samples) |
| `convert` | core and logic, a 1 us preamble, two warm-up periods and 24 periods of a staircase with 5 ns and 20 ns steps, gear at reltol 1e-3 with a 0.2 ns step cap | `bad_samples`, `analog_power_uw`, `write_margin_ns`, `tin2_width_error_ns` | 974 to 1,015 s |
| `tester` | core and logic in tester mode with the 16-period hold, `ck` from 0.5 us, counts shifted out on `sdo` from 250 ns after the hold, 21.4 us in all, as `convert` | `count_error` and the four counts | 1,422 to 1,480 s |
| `pair` (`signoff/hoot_rings.toml`) | the extracted pair alone, both rings in both states, gear at reltol 1e-4 | `f_min_mhz` | 165 to 213 s (analysis time) |
| `model` | `rings` and `ring_noise` at the bench's corner and sample (with each state's bias noise spectrum), then the model with jitter: the tester sequence with the 256-period hold writes `K` to `coef`, then 20,000 samples of the 10 kHz sine of 120 ns amplitude about 125 ns | `sndr_db`, `sfdr_db`, `gain_mismatch_before_pct`, `gain_mismatch_after_pct`, `noise_slope_db_per_decade`, and the inputs it used | 160 to 210 s |
| `agree` | a 2.05 us run of the core and logic at the ramp's options for the model's frequencies and delays, beside the 100-period ramp of `tests/cases/ramp100.txt` in two halves (each from the operating point with the 1 us preamble and two warm-up periods, 27.05 us); then the model with jitter off on each half, both ring phases re-read at every rise of `tin_b` | `count_error`, `phase_error_cycles`, `bad_samples`, `analog_power_uw`, `write_margin_ns`, the aperture of the propagator, and the frequencies and delays | about 5,100 CPU s (the halves side by side), 59 minutes of wall time |
| `ramp` (`records/hoot_records.toml`, outside CI) | core and logic over the 100-period ramp of `tests/cases/ramp100.txt` in one run from the operating point | as `convert`, and `analog_power_uw` | 4,227 s at `tt` |
| `rings_limit` (`records/hoot_records.toml`, outside CI) | the pair with its starving sources bypassed | `f_inv_mhz` | 64 s at `ss_cold` |

The times are wall times of single-thread runs in the CI run of 37706b2, in which 8 to 11 runs shared the 8 cores; `pair` gives the analysis time that ngspice printed. The `model` times come from `signoff sim` runs of the bench at the four corners made while it was written, with other simulations on the machine, the `agree` times from the runs named under Model and agreement, and that of `ramp` from one run at `tt` (4,227 s of analysis with five to seven other simulations on the machine). The long benches of the core with its logic use gear at reltol 1e-3, a truncation tolerance of 7 and a step cap of 0.2 ns, and `doc/notes/simulator-options.md` and the note on the time step at a ring edge give the measurements behind that choice. `ring_noise` and `rings` are within the plan's CPU budgets. `startup` (3 minutes planned) is above it, because its fast ramp runs 3.5 us of both rings in 0.25 ns steps to time the 0.1% settling, and `convert` and `tester` are above theirs (13 and 21 minutes) by the cost of the step cap and of eight runs sharing the cores.

`bad_samples` counts the samples after the first two in which `D1`, `D2` or `DB1` differs from the edges counted off the waveforms, in which `ovr` is set, or in which the width of `tin2` differs by more than 1 ns from its reconstruction `(DB1 + q1)/F_F1`. A `tin2` pulse that does not start on the second `r1` edge after `tin_b` falls also counts as bad.

`make crossings` runs `ring_noise`, `rings`, `startup` and `convert` at the crossings of the specification's ranges (`records/hoot_crossings.toml`). Its results are under Recorded runs.

## Input timing

`tin` must rise within 40 ns of `ck`, either way. Both counts run from one rise of `tin_b` to the next, so the period of `tin` must equal the period of `ck` from one sample to the next. A rising edge that wanders by 40 ns at 10 kHz changes the period by up to 1.26 ns and reads as about 14 codes of signal. Ending the counts on `ck_b` instead is still open (listed in `signoff/pending`).

## Recorded runs

These runs are too long for CI. Each was run once on the commit named, and its result is written here as it came, failures too.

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
