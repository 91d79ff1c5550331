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

With that start, one 52.05 us ramp run from the operating point at each of `tt` and `ss_cold` (extracted pair, schematic leaf cells, the working tree before commit 1a18d94) gave `phase_error_cycles` 0.0131 and 0.0064 and `count_error` 0 at both.

The same runs showed a second fault of the new start, which is not fixed in the deck yet. With `en` high and the input low from the start, the propagator is not cleared, so at `tt` it launched `tin2` at 17 ns, while the logic was still in reset until 200 ns. The first pulse then lasted until the first rise of `tin_b` at 1 us and held ring-1 edges that `DB1` never counted, and the check of `convert` read a `tin2` width error of 160.6 ns for it (`tin2_width_error_ns` takes every pulse, the warm-up periods' too, which is why `agree` does not print it). No sample was counted bad, because that pulse ends before the first checked load. Holding the input high until 300 ns, 100 ns after the logic leaves its reset, keeps the propagator cleared until then: in a 1.3 us run of the start at `tt`, `tin2` first rose at 357.5 ns and the first pulse's width error was 0.42 ns. That change came after the CI run of commit 1a18d94 and is listed in `signoff/pending` (`review_ramp_first_pulse`).

