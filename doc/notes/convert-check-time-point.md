# Convert check ordered edges finer than the logic sees them

`convert` at `ss_hot` reported 2 bad samples of 24 on commit c43ca77 (`signoff sim signoff/hoot.toml convert --corner ss_hot`, extracted pair). The sample at 12750 ns had `D1` 13 and `DB1` 7 where the check expected 14 and 8, and a `tin2` width error of 30.9 ns, one ring-1 period. The next sample had `D1` 14 where the check expected 13, so the logic had moved one `r1` edge into the following period.

Cause: the check, not the circuit. `tin2` fell at 12501.0755 ns and `r1` rose at 12501.0749 ns, 0.6 ps apart by linear interpolation and both inside one time step (12501.022 to 12501.146 ns). The logic's input bridge compares the analog inputs with its threshold at accepted time points only, so both changes reach the logic at 12501.146 ns, and d_cosim applies every input of one time point before the logic evaluates. The flip-flop that brings `tin2` into the `r1` domain therefore saw `tin2` already low, which is a valid outcome for two edges that close. The check had read `tin2` at the interpolated `r1` crossing and expected the other outcome.

Fix: the check now orders edges of different signals as the logic sees them. `sampled_crossings` gives the first time point after each crossing. Ring 1 reads `tin2` at the time point where the logic sees each `r1` rise. Ring 2 takes an `r2` rise seen at the same time point as the `tin_b` rise as the first edge after it. `DB1` and the `tin2` width count only the `r1` rises seen before the fall of `tin2`. On the waveforms of the same run the check then gives 0 bad samples of 24 and a largest `tin2` width error of 0.68 ns. Tests in `tests/test_measure.py` hold both orders of each tie.
