# Bias settling in the first periods of the ramp

The ramp deck started like `convert`, from a 100 ns supply ramp with `rst_n`, and with it `en`, rising at 200 ns. The bias lines settle to 0.1% only 2.3 to 3 us after `en` rises (`startup`), and the first period of the ramp table starts at 1 us, so the rings were still far from their frequencies in the first periods.

In that ramp at `tt` (extracted pair, schematic leaf cells, on the tree of commit c459933, 4,228 CPU s), ring 1's fast periods were:

| Time (us) | Ring 1 fast period (ns) |
|---|---|
| 0.5 | 34.5 |
| 1.1 | 33.0 |
| 1.6 | 32.5 |
| 2.05 | 32.39 |
| 2.55 | 32.30 |
| 3.0 and later | 32.28 |

The model, started at each rise of `tin_b` from the transistors' phases, ran at the settled frequencies of the short run, so its phase at the next rise was off by 0.305, 0.106, 0.041 and 0.011 cycle at the rises at 1.5, 2.0, 2.5 and 3.0 us, and by 0.002 to 0.009 cycle from 3.5 us on. The first compared sample (loaded at 2.25 us) had `D2` 12 on transistors and 11 in the model. At `ss_cold` in the same setup the errors at 1.5 and 2.0 us were 0.490 and 0.135 cycle. Both runs met the agreement row (`count_error` 1), but `phase_error_cycles` was 0.305 at `tt`, against the 0.02 that the comparison is built on.

Fix: the ramp now starts from the operating point with `en` high and every ring node set, as the short run does, and only the logic's reset is released at 200 ns. The mirror's gates then settle in about 1 us (note: Ring frequencies of the agree short run before the mirror settles), which is before the first rise of `tin_b`. The start-up itself stays covered by `startup` and `start_en`.
