# Ring frequencies of the agree short run before the mirror settles

The `agree` bench takes the ring frequencies for the model from a short run of the core with its logic (`benches/agree_short.sp`), started from the operating point with every ring node set by `.ic`. That start spares the 2.3 to 3 us that the bias lines need after a rise of `en`, so the first version of the deck measured from 300 ns on.

The frequencies were still moving. At `tt` (extracted pair, schematic leaf cells, the ramp's options, on the tree of commit c459933), a 3 us run with the input held high gave these mean periods over 250 ns windows:

| Window (ns) | Ring 1, slow (ns) | Ring 2, fast (ns) |
|---|---|---|
| 0 to 250 | 52.259 | 32.142 |
| 500 to 750 | 52.348 | 32.225 |
| 1000 to 1250 | 52.403 | 32.259 |
| 1500 to 1750 | 52.438 | 32.277 |
| 2500 to 2750 | 52.442 | 32.279 |

The mirror's gates moved over the same time, `iref` from 492.61 to 492.02 mV and the PMOS reference from 629.03 to 629.28 mV. The operating point is found with the rings standing still, and the running rings shift both gates by a fraction of a millivolt, which then settles with a time constant of about 400 ns. A window from 300 to 900 ns read both rings 0.3% to 0.35% fast, which is a quarter of the model's phase budget in every ring-1 period.

After a change of state the rings settle again within about 200 ns. Ring 1's first fast periods after the input falls were 32.16, 32.21 and 32.22 ns against 32.28 ns settled, and ring 2's first slow periods 52.49 and 52.49 ns against 52.44 ns.

Fix: the deck holds the input high for 1.45 us and measures ring 1 slow and ring 2 fast from 1.05 us on, and measures the opposite states from 150 ns after each ring's change of state until the input rises at 2 us. The run took 149 CPU s at `tt`, with three other simulations on the machine.
