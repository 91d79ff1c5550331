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

RESULTS_TABLE

## Getting started

You need the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice 45 with OSDI and XSPICE, xschem, Verilator, Icarus Verilog and the project's sign-off tool `signoff`. Only a `signoff run` whose last line is `SIGNOFF PASS` is signed off. A run that ends in `SIGNOFF OPEN` has every open item listed in `signoff/pending`.

Run the main bench (the converter on transistors with its logic, at the typical corner):

```
make sim-tt
```

Run the tests (the waveform measurements and the logic's unit tests):

```
make test
```

CI runs `.ci/run`, which builds everything, runs `make test`, runs `signoff run` on every configuration in `signoff/` and prints `signoff/pending`.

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

RECORDS
