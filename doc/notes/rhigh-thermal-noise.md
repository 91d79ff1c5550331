# Thermal noise of the rhigh line resistors in .noise

The bias lines are taken off the mirror nodes through rhigh resistors, and their thermal noise reaches the starving gates unfiltered in the 20 kHz band. The kit models rhigh with the r3_cmc Verilog-A model, so it was checked that the model makes noise in ngspice's `.noise` at all.

One rhigh of 1 um by 10 um (the vbn line resistor) was simulated alone, one end grounded, and `.noise` read the open-circuit voltage density at 1 kHz. The density equals 4kTR, with R from an AC run of the same resistor, to within 2 ppm:

| Corner | R | density / 4kTR |
|---|---|---|
| `tt` | 14.94 kOhm | 1.000002 |
| `ss_cold` | 21.69 kOhm | 1.000002 |
| `ff_hot` | 9.83 kOhm | 1.000001 |

The r3_cmc flicker term needs DC current, and the line resistors carry none, so only the thermal term counts. In `ring_noise` the two resistors of ring 1 (14.9 kOhm on vbn1, 7.2 kOhm on vbp1) add 6.2 and 7.7 ppm rms at `tt` in the fast state (schematic bank, extracted stage, per-device `.noise` summary of the bench's deck run in a scratch folder).
