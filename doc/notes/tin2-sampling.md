# tin2 sampled by several ring-1 flip-flops

The fall of `tin2` follows the rise of `tin_b` and is asynchronous to `r1`. In the first cut of the logic, the period-end detector and the `DB1` counter each sampled `tin2` directly, so near an `r1` edge they could decide differently and write a `D1` that did not match `DB1`.

Fix: `tin2` now passes through one flip-flop clocked by `r1`, and every ring-1 register reads its output. `D1` and `DB1` keep their values, but each ring-1 write comes one `r1` edge later. The `convert` check takes the write time as that later edge when it computes `write_margin_ns`.
