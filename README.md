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

Every long run of the CI runs of 3e61a8e, d784ca7 and 37706b2 went through, with the step cap of 0.2 ns (see Time-step failures in `doc/records.md`). The rings reach their frequencies sooner after `en` with the bias bank's line boost (`doc/notes/bias-restart-timestep.md`): the start takes 53 to 95 ns against 109 to 224 ns before it. `rings` at `ff_hot` gave 1.5% lower frequencies than before the boost, and the other corners moved by under 0.1%. `rings` measures from 60 ns to 1.16 us after the supply ramp, while `startup` shows the lines settling to 0.1% only 2.3 to 3 us after `en`, so the likely cause is that `rings` sees the lines' settling, which the boost changed; no run separated it. The drawn pair alone (`pair`), which has no bias bank, did not move. The tester's count errors stay below one count, the quantization of a count.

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

### Logic and flow

The `logic` bench runs the logic with the model at the `tt` and `ss_cold` ring frequencies and gave 0 failures of about 8,160 checks at each, and the Icarus reset test 0 unknown outputs (rows `logic_bench` and `logic_reset`). The planted fault `tests/faults/logic_valid_one_sample.patch` gave 33 failures. The `flow` bench routed the logic with no violation and met timing at the library's slow and fast corners with a 5% derate: worst setup slack 4.51 ns and worst hold slack 0.10 ns, with hold on `tin2` met by 0.36 ns at the fast corner (rows `setup_slack`, `hold_slack` and `route_violations`, a `signoff sim` run on commit a97266c). The CI run of f788ee4 gave the same figures, and both configurations ended in `SIGNOFF PASS` after 73 minutes (`doc/records.md`). Ring 1's conversion gain and each ring's sensitivity to supply and reference are in the datasheet.

## Getting started

The datasheet (`doc/datasheet.md`) describes the macro's pins, modes, input timing and calibration, its characteristics at every corner, and what it requires of the supply, the reference and the input.


You need the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice 45 with OSDI and XSPICE, xschem, Verilator, Icarus Verilog and the project's sign-off tool `signoff`. Only a `signoff run` whose last line is `SIGNOFF PASS` is signed off. A run that ends in `SIGNOFF OPEN` has every open item listed in `signoff/pending`.

Run the main bench (the converter on transistors with its logic, at the typical corner):

```
make sim-tt
```

Run the tests (the waveform measurements, the spectrum, the model's checks and the logic's unit tests). The first run installs pytest and numpy if they are missing:

```
make test
```

CI runs `.ci/run`, which builds everything, runs `make test`, runs `signoff run` on `signoff/hoot.toml` and, beside it from the start, on `signoff/hoot_rings.toml`, and prints `signoff/pending`. Its runs, with their times and results, are listed in `doc/records.md`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells (`hoot_bias`, `hoot_stage`, `hoot_rings`, `hoot_qnp`, `hoot_drive`, `hoot_buf`) and their symbols |
| `spice/` | hand-written levels above the leaf cells (`hoot_ring`, `hoot_core`) and the logic's d_cosim wrapper |
| `rtl/` | the counters, the tester mode and the output filter in SystemVerilog |
| `model/` | the real-number SystemVerilog model of the analog core, with its testbench |
| `benches/` | ngspice testbenches |
| `flow/` | the script, configuration and constraints that take the logic through the stock OpenROAD flow |
| `scripts/` | waveform measurements used by the benches, the spectrum, the `model`, `agree`, `logic` and `flow` benches, the finger merge of the extracted netlists, the datasheet's sweeps and plots, and record runs |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `records/` | configuration of the long runs recorded in `doc/records.md` |
| `doc/` | the datasheet and its plots, the design review, recorded runs and design notes |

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
| `sensitivity` | core with `test` high and static forces, each state for 0.3 us, at the corner's supply, 10 mV above it and with `iref` 1% high, trap at reltol 1e-4 | each ring's frequency, `supply_ppm_per_mv` and `iref_ppm_per_pct` of each ring and state, `gain_counts_per_ns` | 218 to 229 s |
| `logic` | the logic with the model (jitter off) at the `tt` and `ss_cold` frequencies in Verilator: conversion against the filter's equation, stuck input, missing `ck` pulse, tester mode with both holds, entering and leaving it mid-period; the Icarus reset test | `failures`, `unknown_outputs` | 13 s with the build, 1.6 s without |
| `flow` | the logic through the stock OpenROAD flow on 2 cores, timed after routing at the library's slow and fast corners with a 5% derate | `setup_slack_ns`, `hold_slack_ns`, `route_violations`, and each corner's slacks | 458 s (264 s of wall time) |
| `ramp` (`records/hoot_records.toml`, outside CI) | core and logic over the 100-period ramp of `tests/cases/ramp100.txt` in one run from the operating point | as `convert`, and `analog_power_uw` | 4,227 s at `tt` |
| `rings_limit` (`records/hoot_records.toml`, outside CI) | the pair with its starving sources bypassed | `f_inv_mhz` | 64 s at `ss_cold` |

The times are wall times of single-thread runs in the CI run of 37706b2, in which 8 to 11 runs shared the 8 cores; `pair` gives the analysis time that ngspice printed. The `model` times come from `signoff sim` runs of the bench at the four corners made while it was written, with other simulations on the machine, the `agree` times from the runs named under Model and agreement, the `sensitivity`, `logic` and `flow` times from `signoff sim` runs made while those benches were written (user and system time of `/usr/bin/time`, with up to three other simulations on the machine; the `flow` run is that of commit a97266c), and that of `ramp` from one run at `tt` (4,227 s of analysis with five to seven other simulations on the machine). The long benches of the core with its logic use gear at reltol 1e-3, a truncation tolerance of 7 and a step cap of 0.2 ns, and `doc/notes/simulator-options.md` and the note on the time step at a ring edge give the measurements behind that choice. `ring_noise` and `rings` are within the plan's CPU budgets. `startup` (3 minutes planned) is above it, because its fast ramp runs 3.5 us of both rings in 0.25 ns steps to time the 0.1% settling, and `convert` and `tester` are above theirs (13 and 21 minutes) by the cost of the step cap and of eight runs sharing the cores.

`bad_samples` counts the samples after the first two in which `D1`, `D2` or `DB1` differs from the edges counted off the waveforms, in which `ovr` is set, or in which the width of `tin2` differs by more than 1 ns from its reconstruction `(DB1 + q1)/F_F1`. A `tin2` pulse that does not start on the second `r1` edge after `tin_b` falls also counts as bad.

`make crossings` runs `ring_noise`, `rings`, `startup` and `convert` at the crossings of the specification's ranges (`records/hoot_crossings.toml`). Its results are in `doc/records.md`.

