# Start-up bench stops when the bias bank restarts

With the bias bank that powers down with `en` and boosts its lines after `en` rises (the working tree of commit f411844), `startup` stops with "Timestep too small" at node `iref` as the bank starts after a long power-down. On the schematic it stopped at `tt` 41 ns after `en` rose at the end of the 10 us ramp (10.141 us), and at `ss_cold` and `ss_hot` about 80 ns after the first restart that follows a power-down of 1.35 us (12.182 us and 12.150 us). Seven of the eight mismatch samples that ran to an end at `ss_hot` stopped the same way, at the start after the ramp or at the first or second restart. The start 100 ns after the fast ramp goes through at every corner, and `ff_hot` went through the whole bench.

In the steps before the failure at `ss_cold`, the middle nodes of the stacked mirror devices left the supply range while `iref` rose only from 0.01 to 0.33 V: `m1_mid` and `m2_mid` reached 2.25 V at a 1.08 V supply, `m3_mid` fell to -0.33 V, and `m3_mid` and `clamp_p` had already rested 0.2 V above the supply through the power-down. Both devices of each stack are off while the bank is off, so those nodes hold only their junction and overlap charge, and the boost then swings the large gates around them. With its slow-ramp part at `reltol=1e-4` the bench went through at `tt`, `ss_cold` and `ss_hot` with every drop of `en`, but that part alone took 175 CPU seconds at `ss_cold`, against the bench's budget of 180 for both ramps. Gear at `reltol=1e-3` stopped during the ramp (6.09 us), and so did trap with a 1 TOhm shunt on every node (4.31 us).

Likely cause: nearly floating internal nodes of `hoot_bias` while the bank is off, which trap at the long-bench tolerances loses when the boost starts. A 1 TOhm shunt is far too weak to define them in a microsecond, so its failure does not rule this out.

Fix (open, in `hoot_bias`): hold the middle node of each stacked mirror at its rail while `en` is low, or build each mirror device as one device, and rerun `startup` at all four corners and ten mismatch samples at the long-bench options.

## Status

The bank of commit 648cade builds each mirror device as one device and holds the boost diodes' drains at their rails outside the pulse. The restart still stopped `startup` at reltol 1e-3 with gear: at `ss_cold` at 10.2124 us, 111 ns after `en` rose at the end of the slow ramp, and in mismatch sample 4 at `tt` at 15.5694 us, 69 ns after the third restart, both with "trouble with node iref" (commit 5734e00). The bench now runs at reltol 1e-4, where both went through (commit 915556f), at about 15 CPU minutes a run under load. The cause at `iref` is not found, and the cost is listed in `signoff/pending`.
