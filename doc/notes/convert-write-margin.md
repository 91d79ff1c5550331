# Write margin taken one ring edge early

The first `convert` check took each ring-1 write at the `r1` edge where the period ends. The logic samples `tin2` once before it decides, so the write comes one `r1` edge later, and the printed margin to the `ck_b` load was up to one ring period too optimistic.

Fix: the check takes the ring-1 write at the next `r1` edge after the period end.
