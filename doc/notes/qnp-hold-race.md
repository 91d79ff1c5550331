# Propagator fired on the first ring-1 edge

In the first `convert` run at `tt`, 6 of 20 `tin2` pulses rose on the first `r1` edge after `tin_b` fell instead of the second, and one `DB1` was one count high. Flip-flop 2 of `hoot_qnp` took its D input straight from flip-flop 1, so on the first edge after the clear its evaluating node raced the rise of `q1`. The propagator alone, driven with the same `r1` and `tin_b` waveforms, always gave two edges, so the outcome depended on the time steps of the whole core (about 170 ps across an `r1` edge at `reltol=1e-3`). `tin2` also rose only 150 ps after `r1`, so the logic's first flip-flop could see both change in one time step.

Fix: two inverters of L = 1 um delay `q1` into flip-flop 2, and two more delay `tin2`. At `tt` `tin2` now rises 384 ps after `r1` (324 ps at `ff_hot`, 515 ps at `ss_cold`) and falls 522 ps after `tin_b` rises. A sweep of the `tin_b` fall across one `r1` period in 21 steps gave a rise on the second edge at `tt`, `ss_cold` and `ff_hot`.
