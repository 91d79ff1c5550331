# Event scheduling of the real-number model in Verilator

The model in `model/hoot_model.sv` runs each ring as a phase accumulator that schedules its next half cycle at its present frequency and schedules anew whenever the state, the noise or the phase changes. The first versions of that scheduling did not work in Verilator 5.046 (`--binary --timing`). Each failure below was met on a scratch bench outside the project, and each fix is in the model as it stands.

## A wait cut short by `disable fork` grew quadratically

The first ring loop waited in `fork #(wait_time); @(retune); join_any` and then ran `disable fork`. The simulated time per run grew with the square of the edge count: 12,931 edges took 1.08 s and 64,544 edges took 85 s, with the memory growing from 9 MB to 31 MB, so every disabled wait stayed behind. A 20,000-sample sine (about 1.3 million ring edges) would not have finished.

Fix: no process is ever disabled. Each change of a ring's frequency raises its `ticket` and forks a new timer with `fork ... join_none`. A timer whose ticket is no longer current wakes up and does nothing. The stale timers end within one ring period. The same scratch bench then ran 763,697 edges in 0.45 s in 4 MB. The model runs the 20,000-sample sine with its 256-period calibration (10.3 ms simulated) in 1.4 to 1.6 s.

## Delays in seconds were rounded to zero

With `timeunit 1s` and `timeprecision 1fs`, `#1e-9` and `x <= #(delay) y` with a delay of 0.37e-9 all took effect at time 0. With `timeunit 1ns` the same delays came out right. The model and its testbench therefore keep 1 ns as the time unit and scale every delay given in seconds by `SECOND` (1e9).

## An intra-assignment delay lost changes

`always @(a) b <= #(delay) a` passed only the first change of `a`. Changes that followed 2.5 ns and 0.1 ns later never reached `b`. A task that forks `#(delay) b = level` with its own copy of the level passes every change in order (a transport delay). The receivers, drivers and propagator of the model use such tasks.

## A ring tap assigned from an array never toggled

`assign r1 = tap[1]`, with `tap` an unpacked array written by the forked timers, left `r1` low for the whole run while the ring's phase advanced at 31.2 MHz. The logic counted no edges, and the first sine run read tester counts of 102 and 103 instead of 3,994. The timers now write `r1` and `r2` directly.

## A constructor given a function call received a null handle

`bias_white[ring] = new(seeded_stream(3), noise_interval)` stopped with "Null pointer dereferenced" inside the constructor. The stream is now held in a variable first.

## `$sscanf` passed a garbled number

`$sscanf("f_slow1 1.5e-9x", "%s %e %s", ...)` read 1.5e-9 and left `x` to the next field, and a line with a missing field returned -1 rather than the count of fields read. The testbench splits each line into fields itself and checks each number's form before it converts it, so `1.9e7x`, a missing value or a third field stops the run.
