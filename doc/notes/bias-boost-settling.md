# Bias start-up after en: slow final settling

Design-review finding 18: with `en` low the vbp lines rest at the supply, and only the mirrored 10 uA pulls them down after `en` rises, so the rings started 0.7 to 0.9 us after `en` at `ss_cold`.

The bank now has a boost. A one-shot (rhigh 0.5u x 70u into a 10u/10u MOS capacitor) is high for 113 to 178 ns after `en` rises. During it the four line resistors and their enable switches are bypassed, rhigh-limited currents push both mirror nodes toward their final voltages, and short-gate diodes switched onto each node take that current near the final voltage. Both sides slew together, and both rings reach their first full-swing cycle soon after the pulse:

| Corner | First full-swing cycle after `en` | Frequency within 1% | Within 0.1% |
|---|---|---|---|
| `tt` | 147 ns | 1.49 to 1.51 us | 2.35 to 2.63 us |
| `ss_cold` | 216 ns | 1.57 to 1.59 us | 2.27 to 2.30 us |
| `ss_hot` | 178 ns | not run | not run |
| `ff_hot` | 108 ns | not run | not run |

These come from the core (schematic bank, extracted stage, schematic of every other cell) in a scratch deck with a 100 ns supply ramp and `en` rising 100 ns after it through a `hoot_buf`, and ring periods taken from rising tap edges. The `tt` and `ss_cold` runs used trapezoidal integration at `reltol=1e-4` over 3.2 us, so the last periods scatter by less than 500 ppm (the late 2.63 us of ring 1 at `tt` is one such period). The `ss_hot` and `ff_hot` runs used `reltol=1e-3` over 1.5 us, which is good for the start only.

The start meets the aim of 300 ns at every corner, but settling to 0.1% does not come soon after. Two things set it. The boost stops where its rhigh current meets its short-gate diode, and that point tracks neither the supply nor the process of the long mirror devices, so it ends 10 to 54 mV from the final line voltages (9% to 40% of the ring current, worst at `ss_hot` and `ff_hot`, from operating points of the bank with the pulse held on). After the pulse the remaining error decays with the mirror nodes' own time constant, about 300 ns on the `iref` side and 400 to 450 ns on the PMOS side, which is the gate area that the noise budget needs (see Bias noise above 30 ppm in the slow state) over a 10 uA branch.

Status: open. Faster settling needs either a boost whose end point is set by the reference itself (a regulated diode during the pulse, which must work with 1.08 V of headroom) or less mirror area, which the noise budget does not allow at 10 uA per branch.
