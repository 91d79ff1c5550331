# Start-up bench stops when the bias bank restarts

With gear at `reltol=1e-3` and `xtrtol=7`, `startup` stopped with "Timestep too small ... trouble with node iref" as the bank restarted. On the schematic at `ss_cold` it stopped at 10.2124 us, 111 ns after `en` rose at the end of the slow ramp, and in mismatch sample 4 at `tt` 69 ns after the third restart (commit 5734e00). The bench was moved to `reltol=1e-4` because of it, at 15 to 19 CPU minutes a run.

## What stops the run

The node in the message tells you nothing. ngspice names the first node of its matrix that fails the convergence check, and `iref` is the first node of the deck that no source fixes. A deck with the rings and their drivers alone stopped in the same way during its supply ramp and named `xbuf_tin.mid`, its own first free node, and a rerun of a failing restart with every node saved named `xcore.xbias.en_b`. With the iteration limit raised from 10 to 1000 the same stops came at the same times, so each is a Newton failure that no shorter step cures.

Every stop came while the rings made their first edges after a start. In the slow part of the bench the step may grow to 20 ns, and it does grow while nothing moves fast. In the bank of commit 648cade the boost joined the vbp lines to `vbp_ref` through 4u/0.13u NMOS switches, which are above 30 kOhm at 0.55 V and 200 kOhm at 0.6 V at `ss_cold`, and `vbp_ref`, with about 19 pF on it, was still slewing when the boost ended. In the stopping run at `ss_cold` the vbn lines stood at 0.457 V (final 0.495 V) but the vbp lines at 0.637 V (final 0.459 V) 112 ns after `en` rose. Each ring therefore started with its NMOS legs near full current and its PMOS legs in weak inversion: a rising edge crept up while the steps grew to 7.6 ns, and the next falling edge, a full swing within a few nanoseconds, fell inside one step. The boost itself is not the cause. Without it the rings start about 1.07 us after `en`, on the same lopsided creep, and the run stopped there at every draw at `ss_cold`.

The restarts were run alone, as the slow part of `startup`: a 10 us supply ramp, `en` high for 600 ns, then three restarts 1.7 us apart with `en` dropped 200 to 300 ns after each, at gear, `reltol=1e-3` and `xtrtol=7`, schematic bank and drivers with the extracted rings, six draws of the ramp length (9.8 to 10.2 us) and the drop times per corner:

| Bank | `tt` | `ss_cold` | `ss_hot` | `ff_hot` |
|---|---|---|---|---|
| commit 648cade | 1 of 6 stopped | 3 of 6 | 1 of 6 | 2 of 6 |
| the same without its boost, `en` high 1.2 us | | 6 of 6 | | 1 of 6 |
| transmission gates in place of the vbp bypass switches | 1 of 6 | 5 of 6 | 1 of 6 | 0 of 6 |
| lines tied during the boost through 1 kOhm to ideal sources at their final voltages | 0 of 6 | 0 of 6 | 0 of 6 | 0 of 6 |
| first form of the line boost below (one signal for the feeds and the switches) | 0 of 6 | 0 of 6 | 0 of 6 | 0 of 6 |

With the lines at their final voltages, both legs of every stage turn on together, the rings start at speed about 30 ns after `en`, and their own edges keep the steps short from the first edge on.

## Fix

During the boost each group of lines is switched onto its own small boost node (`line_n`, `line_p`) instead of onto the mirror nodes. A stacked switch and a short rhigh feed each node from its rail (90 to 240 uA into `line_n`, 190 to 540 uA out of `line_p`, over the corners), and a short-gate diode (12u/1u, 150u/1u) catches it near the final line voltage, from 60 mV short at `ss_hot` to 80 mV beyond at `ff_hot`. The vbp lines join `line_p` through 40u transmission gates and the vbn lines join `line_n` through 16u switches, so that the switches conduct at every corner. The mirror nodes keep their own boost.

Two details matter for settling and for the power-down current:

- The feeds and the holds of the boost nodes follow `boost` through two more inverters, so the switches open before the feeds stop. With one signal for both, the clamp diodes pulled the lines and `iref` down by up to 40 mV as the boost ended, and the rings then settled from there.
- Each feed from a rail is a stack of two switches, the feeds of the mirror-node boost included, because each blocks the full supply while the boost is off. The lower NMOS of each stack opens first, so its midpoint is left high and settles without drawing supply current.

## Results

`signoff sim signoff/hoot.toml startup --corner X --samples 0` with `.option method=gear reltol=1e-3 xtrtol=7` in the deck, schematic of every cell but the extracted rings, one thread each on the loaded machine. The CPU time is that of the whole run.

| Corner | Bank | Result | `start_ns` | `start_f1_mhz` / `start_f2_mhz` | `settle1_ns` / `settle2_ns` | `pd_current_ua` | CPU |
|---|---|---|---|---|---|---|---|
| `tt` | commit 0af6911 | through | 150.4 | 30.90 / - | 2401 / - | 0.031 | 562 s |
| `ss_cold` | commit 0af6911 | stopped at 10.2124 us, "trouble with node iref" | | | | | |
| `ss_hot` | commit 0af6911 | through | 181.3 | 32.00 / - | 2989 / - | 0.040 | 525 s |
| `ff_hot` | commit 0af6911 | through | 108.6 | 28.23 / - | 2584 / - | 0.645 | 578 s |
| `tt` | line boost | through | 66.3 | 30.88 / 30.88 | 2414 / 2414 | 0.032 | 490 s |
| `ss_cold` | line boost | through | 95.0 | 30.29 / 30.29 | 2342 / 2342 | 0.0028 | 432 s |
| `ss_hot` | line boost | through | 85.0 | 31.97 / 31.98 | 2968 / 2936 | 0.041 | 437 s |
| `ff_hot` | line boost | through | 53.1 | 29.12 / 29.12 | 2553 / 2553 | 0.657 | 476 s |

The rows of the line boost are the runs of the committed bank, with `startup` and `start_en` moved to the long-bench options (gear, `reltol=1e-3`, `xtrtol=7`); "-" marks a figure that the log of that run did not keep. `start_en` (`signoff sim signoff/hoot.toml start_en --corner tt`, ten mismatch samples, the same options) went through every sample, with `start_f1_mhz` 28.15 to 28.83 MHz, `start_f2_mhz` 28.14 to 28.81 MHz and `start_ns` 66.9 to 68.7 ns, at 99 to 137 s a sample on a machine running ten such runs, against 307 to 361 s at `reltol=1e-4` in the CI run of 0af6911.

`ring_noise` (schematic bank, extracted rings, one thread each) printed the same figures with the line boost as without it, because the boost is off once the lines have settled: `rj_pct` 0.0316 to 0.0357%, `bias_noise_ppm` 33.2 to 34.1 ppm in the fast state and 37.7 to 38.4 ppm in the slow state over the four corners.

## Status

The line boost is in `hoot_bias`, and `startup` and `start_en` run at the long-bench options. The stops that it removed had the signature that the note on the time step at a ring edge traces to Newton iterates thrown past the rails, which a start on a lopsided creep invites; the boost removes the creep, not that risk, so `review_timestep` covers it. The cost of `startup` is still above the plan's 3 minutes and stays listed as `review_startup_cost`.
