# tin2 reconstruction took the residue at the wrong edge

Once `tin2` was delayed by half a nanosecond in `hoot_qnp`, one `convert` sample at `tt` failed its width check by one ring period: an `r1` edge fell between the rise of `tin_b` and the fall of `tin2`. The logic counted it in `DB1`, because `tin2` was still high, while the check took ring 1's residue at the rise of `tin_b`.

Fix: the check takes the residue `q1` where `tin2` falls. The logic ends every ring-1 period on the fall of `tin2`, so `D1`, `DB1` and the width of `tin2` all refer to that edge, and the counts stay consistent whichever side of the gap an edge falls. The check still fails a pulse that does not start within 1 ns of the second `r1` edge after `tin_b` falls.
