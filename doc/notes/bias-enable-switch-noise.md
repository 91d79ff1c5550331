# Noise of the enable switches in the line paths

The enable cuts each group of lines off its mirror node with an NMOS switch whose gate is `en`, so that the lines stay off at any supply while `en` is low. A first version used a 2u/0.13u switch between the diode node and the vbn line resistors. At `ss_cold` it added 7.5 ppm (slow) and 8.3 ppm (fast) of in-band noise to ring 1 (schematic bank, per-device `.noise` summary of the `ring_noise` deck run in a scratch folder), because a short switch at 1.08 V and -40 C has an on-resistance of several kOhm in series with the line resistor.

Fix: both line switches (M34 for the vbn lines, M35 for the vbp lines) are 20u/0.13u, a few hundred ohms against 15 and 7 kOhm. The larger of the two adds 1.8 to 1.9 ppm at `tt`, `ss_cold` and `ff_hot`, which is negligible in the quadrature sum. The vbp lines use an NMOS switch too, because a PMOS switch would see only the 0.46 V of vbp at `ss_cold` as gate drive.
