# Simulator options

The long benches of the core with its logic (`convert`, `tester`, `ramp`) integrate with trap at reltol 1e-3 and a truncation tolerance of 7 (`.option method=trap reltol=1e-3 xtrtol=7`). The benches whose frequencies a row judges (`rings`, `pair`) keep reltol 1e-4 from the configuration's header and also use trap. `startup` uses the long-bench set.

## Measurements

The three runs below simulated the first 3.05 us of `convert` at `tt` (schematic, commit eaad564), started together on the 8-core machine while the other cores were loaded, one thread each. Each ran `rusage all` at its end. The edge times are the 20th and 60th rising crossings of `r1` through 0.6 V.

| Options | Analysis time | CPU s per simulated us | Accepted / rejected steps | Edge 20 to edge 60 of `r1` |
|---|---|---|---|---|
| gear, reltol 1e-3, xtrtol 7 | 186.8 s | 61 | 9136 / 2736 | 1.430734 us |
| trap, reltol 1e-3, xtrtol 7 | 125.6 s | 41 | 6497 / 296 | 1.429209 us |
| trap, reltol 1e-4, xtrtol 7 | 264.5 s | 87 | 17227 / 6182 | 1.414130 us |

The device load took 91% of the analysis time in each run (115.0 of 125.6 s with trap at reltol 1e-3). At reltol 1e-3 trap gives the edge times of gear within 0.11% for two thirds of the CPU time, and it rejects one step in 23 where gear rejects one in 4. Both run the rings about 1.1% slower than reltol 1e-4, so a frequency compared with another run must come from equal options.

## Choice

Trap at reltol 1e-3 is the one set for the long benches. Gear at these tolerances stopped with "Timestep too small" in `convert` with `tin` 40 ns late (see the note on the time step at a ring edge), while trap ran the same deck through. Before this set was fixed, it was run through the late-skew `convert` at `tt` and `ss_cold` (`make skew`) and the 100-period ramp at the four corners (`make ramp`). The README records those runs.

`rings` at `tt` with trap at reltol 1e-4 took 108 CPU s (schematic, under load), against 6 to 11 minutes for the old bench with the inverter-limited pair and gear. The inverter-limited pair now runs alone in `rings_limit`, outside CI (64 CPU s at `ss_cold`).
