# Pulling of ring 1 by ring 2 on the drawn pair

`make pulling` runs the extracted pair at `tt` with both rings slow, ring 2 started at eight phases about an eighth of a period apart, and prints how far ring 1's frequency over 0.6 us moves from the mean of the eight runs. The pulled setup has 5 Ohm in the supply and one bias bank (schematic `hoot_bias`) for both rings. The control has an ideal supply and a bank for each ring, which leaves no path between the rings but the 0.27 fF between `vbn1` and `vbn2`, so its spread is the floor of the measurement.

All figures below come from runs of `layout/pulling.py` on the extracted pair at `tt`. The runs at reltol 1e-4 used the bank with 12u/20u diodes, those at 1e-5 the bank with 21.9u/40u diodes.

| Setup | reltol | Largest change of ring 1's frequency, ppm |
|---|---|---|
| pulled | 1e-4 | 592 |
| ideal supply, one bank | 1e-4 | 571 |
| control | 1e-4 | 527 |
| pulled | 1e-5 | 372 |
| control | 1e-5 | 173 |

At the project's frequency options (gear, reltol 1e-4) the spread is the same with and without a path between the rings: ring 1's frequency moves with where ring 2's edges put the time steps. The script therefore runs at reltol 1e-5, where the pulled setup moves ring 1 by 372 ppm against a floor of 173 ppm, and ring 1 runs faster while ring 2 is within a quarter period of its phase and slower near the opposite phase. Ring 2's own frequency in the control moved by up to 740 ppm between the phases it was started at, so 0.6 us does not settle a ring started from an initial condition to this level, and the pull is known only to within a factor of about two. A longer settling time before the window is needed before the figure goes into the model.
