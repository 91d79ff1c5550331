# Power-down does not hold below about 0.7 V

During the 10 us supply ramp of `startup`, with `en` low, the bias bank stayed on while the supply was low. At `ss_cold` (schematic, slow-ramp part of `startup` rerun at `reltol=1e-4`) `iref` sat near 0.49 V and the `vbp` lines between 0.01 and 0.19 V while the supply passed 0.4 to 0.65 V, so the starving sources conducted, ring 1's tap toggled 12 times before `en` rose, and the core drew 40 uA at 6 us (0.65 V). At `tt` the bench at its own options, which stopped only after the ramp, shows the current peaking at 17.5 uA near 4 us (0.48 V) without a toggle. Above about 0.7 V the bank is off, the hold devices set the one-edge state, and the rings still start with one edge.

Cause: the switches that hold the bank off, `XM6` (`iref` to ground) and `XM7` (`vbp_ref` to the supply), both 1 um by 0.13 um and driven with the supply itself, cannot sink the 10 uA reference while the supply is below their threshold at the corner, and the reference keeps flowing into the diode of the NMOS mirror.

Fix (open, in `hoot_bias`): turn the reference away from the mirror while `en` is low (a switch in series with the mirror diode, or a path for the reference that does not depend on the supply), so that the bank stays off at any supply. The slow ramp of `startup` also gets cheaper, because the rings then stay stopped through it.

## Status

The bank of commit 648cade pulls `iref` to ground and `vbp_ref` to the supply with wider switches and cuts the lines off with their own switches. A 10 us supply ramp with `en` low then kept the starving gates within 11 mV of off at `tt` and `ss_cold` (schematic, bias bank with a ring's load), and `startup` at `ss_cold` on commit 915556f printed 0.0026 uA 1 us after each drop of `en`. The current during the low part of the ramp itself was not printed by that run.
