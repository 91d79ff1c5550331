# rings bench operating point failed at ss_cold

The `rings` bench stopped at `ss_cold` with NaN on `iref` in the operating point. The inverter-limited pair holds one ring off with its starving sources cut, which left its nodes floating, and only one node of each running ring was set by `.ic`.

Fix: both rings of the inverter-limited pair are biased at the operating point and every ring node gets an initial condition. The benches that use the whole core with the logic start from the supply ramp with `uic` and need no operating point.
