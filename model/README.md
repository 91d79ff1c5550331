# HOOT real-number model

`hoot_model` is a real-number SystemVerilog model of the HOOT analog core, wired to the logic of `rtl/` unchanged. It stands in for the transistors where a run is too long for ngspice: the 20,000-sample sine of the `model` bench and the model side of the `agree` bench. `make model` builds it with its testbench into `build/model/hoot_model_tb` (Verilator with `--binary --timing`).

## Design

Each ring is a phase accumulator. Its phase counts cycles, `r` rises at each whole cycle and falls at each half, and the phase advances at

    f = f_state (1 + y_jitter + y_bias + y_supply + y_reference + y_pull)

where `f_state` is the ring's slow or fast frequency. The ring schedules its next half cycle at the present frequency and schedules anew whenever its state, its noise or its phase changes, so a run costs one event per ring edge and no fixed time step. The noise terms are:

| Term | Model |
|---|---|
| `y_jitter` | a new Gaussian value at each rise of `r`, with the state's `rj_slow` or `rj_fast` as its deviation (the relative cycle jitter) |
| `y_bias` | `sqrt(bias_white) w(t) + sqrt(bias_flicker) p(t)`, where `w` is white and `p` has a 1/f density, each with unit one-sided density, one pair for each ring, held for `noise_interval` |
| `y_supply` | the state's `supply_ppm_per_mv` times a white supply noise of `supply_noise_uv` rms from 100 Hz to 20 kHz, common to both rings |
| `y_reference` | `ref_ppm_per_ppm` times a white reference noise of `ref_noise_ppm` rms from 100 Hz to 20 kHz, common to both rings |
| `y_pull` | ring 1 only: `pulling_ppm` times sin(2 pi (phase2 - phase1)) |

The 1/f part is the sum of seven first-order low-pass sections of white noise, one a decade from 1 Hz to 1 MHz, with equal variances. Between 100 Hz and 20 kHz it lies within 0.3 dB of 1/f. The two states of one ring share their bias noise sources, with the density of each state, because they share the bias lines and most of the starving legs. Every source has its own stream of a seeded xorshift64* generator with Box-Muller pairs, so a run repeats exactly for a given `seed`. `jitter 0` turns off every noise term, and the pull stays.

A ring's state follows its driver's input (`tin_b` for ring 1, `tin2` for ring 2, or the logic's `force1` and `force2` while `test` is high) after `drive_delay1` or `drive_delay2`, and the ring runs slow while that input is high. `tin_b` and `ck_b` follow `tin` and `ck` after `buf_delay_tin` and `buf_delay_ck`. The propagator launches `tin2` `qnp_rise_delay` after the second rise of `r1` that follows a fall of `tin_b`, or after the third when the first rise comes within `aperture` of the fall, and ends it `qnp_fall_delay` after `tin_b` rises. While `rst_n` is low both rings stand still with `r` low, and when it rises each ring starts half a cycle before its next rise.

## Parameters

The testbench reads a parameter file given as `+params=FILE`, one name and one number a line in SI units, with `#` starting a comment. A line that does not hold exactly a name and a number, an unknown name or a name given twice stops the run. The defaults of the ring frequencies, driver delays and noise are the `tt` figures of the `model` bench. The propagator's delays are those of `tt` in the note "Propagator fired on the first ring-1 edge", and the receiver delays are an estimate that no bench has measured for the model.

| Name | Unit | Default | Meaning |
|---|---|---|---|
| `f_slow1`, `f_fast1`, `f_slow2`, `f_fast2` | Hz | 19.1882e6, 31.1968e6, 19.1519e6, 31.2517e6 | ring frequencies in each state |
| `drive_delay1`, `drive_delay2` | s | 0.293e-9, 0.306e-9 | driver input crossing to the ring's state change |
| `buf_delay_tin`, `buf_delay_ck` | s | 0.1e-9 | `tin` to `tin_b`, `ck` to `ck_b` |
| `qnp_rise_delay` | s | 0.384e-9 | `r1` rise to `tin2` rise |
| `qnp_fall_delay` | s | 0.522e-9 | `tin_b` rise to `tin2` fall |
| `aperture` | s | 0 | first `r1` rise this soon after a fall of `tin_b` launches `tin2` one rise late (0 turns it off) |
| `jitter` | | 1 | 1 turns on the cycle jitter and every noise source, 0 turns them off |
| `seed` | | 1 | seed of every noise stream |
| `noise_interval` | s | 500e-9 | hold time of the bias, supply and reference noise |
| `rj_slow`, `rj_fast` | fraction | 3.30e-4, 3.58e-4 | relative cycle jitter of each state |
| `bias_white_slow`, `bias_white_fast` | 1/Hz | 2.26e-14, 2.22e-14 | white level of the bias noise density |
| `bias_flicker_slow`, `bias_flicker_fast` | 1/Hz at 1 Hz | 1.83e-10, 1.26e-10 | 1/f coefficient of the bias noise density |
| `supply_noise_uv` | uV | 0 | in-band rms of the supply noise |
| `ref_noise_ppm` | ppm | 0 | in-band rms of the reference noise |
| `supply_ppm_per_mv_slow`, `supply_ppm_per_mv_fast` | ppm/mV | -990, -960 | frequency change per mV of supply |
| `ref_ppm_per_ppm` | | 1.0 | frequency change per ppm of reference current |
| `pulling_ppm` | ppm | 0 | pull of ring 1 by ring 2's phase |

## Running it

    build/model/hoot_model_tb +mode=MODE +params=FILE +out=FILE [more]

| Mode | Arguments | What runs |
|---|---|---|
| `sine` | `+samples=N` (default 20000) | `rst_n` rises at 200 ns and `ck` (2 MHz) at 1 us. The tester runs with the 256-period hold, its four counts are shifted out on `sdo` at 10 MHz, and `coef` is written with K = (N_F2 - N_S2)/N_F1 rounded to Q0.12. After tester mode and 16 more samples, `tin` rises with `ck` for N periods with a high time of 125 ns + 120 ns sin(2 pi 10 kHz t). |
| `ramp` | `+tin=FILE +phases=FILE` | `tin` from a filesource table (`time level` lines, as `tests/cases/ramp100.txt`), switching at the middle of each segment that changes level, `ck` rising at 1 us + k 500 ns, `rst_n` rising at 200 ns and `coef` at `COEF_RESET`. At its k-th rise of `tin_b` the model writes its own phases and then moves both rings to line k of the phases file (`time phase1 phase2`, cycles since the last rise of `r`). A ring moved back over an edge does not give that edge again. The run ends 50 ns plus one period after the table's last line. |
| `noise` | `+source=NAME +count=N` | N values of one noise source, one per `noise_interval`: `bias_slow1`, `bias_fast1`, `bias_slow2`, `bias_fast2`, `supply_slow`, `supply_fast` or `reference` |

The output file of the sine and ramp modes holds one record a line, named by its first word:

| Line | Mode | Contents |
|---|---|---|
| `mode NAME` | both | the mode |
| `parameter NAME VALUE` | both | every parameter in use |
| `n_s1`, `n_f1`, `n_s2`, `n_f2` | sine | the tester's counts |
| `coef`, `coef_reset` | sine | the coefficient written and the one at reset |
| `sample N CODE VALID OVR D1 D2 DB1` | sine | sample N of the sine, read 1 ns after the fall of `ck_b` that loads it |
| `k_true`, `k_effective` | sine | K = (f_fast2 - f_slow2)/f_fast1 of the parameters, and the same from the mean frequencies of each ring and state over the sine, noise included |
| `phase K TIME PHASE1 PHASE2` | ramp | the model's own phases at its K-th rise of `tin_b` (K from 1), before they are moved |
| `sample TIME D1 D2 DB1 OVR` | ramp | the counts loaded at the fall of `ck_b` at TIME |
| `late_launches N` | both | launches of `tin2` that the aperture made late |
| `end TIME` | both | the simulated time at the end |

The noise mode writes a comment line and then one value a line. Any error (a missing or garbled file, a bad parameter, a tester count of zero) stops the run with a non-zero exit.

## Tests

`tests/test_model_noise.py` runs the noise mode and checks each source's rms from 100 Hz to 20 kHz and the slope of its density (0 or -10 dB per decade) within 1 dB. `tests/test_model_modes.py` checks the tester's counts, the coefficient and the mean and amplitude of the codes in the sine mode, the phases and the aperture in the ramp mode, and that bad input stops the run.
