# Time step collapses at a ring-1 edge

Three `convert` runs at `tt` stopped with "Timestep too small" (step 6.25e-22 s, cause unrecorded): the first cut at 10.77 us and the run with `tin` 40 ns late at 7.89 us, while the run with `tin` 40 ns early and the nominal run went through. Each time the step collapsed in the middle of an edge of `r1`, the tap that also feeds the logic's input bridge. All three runs used `reltol=1e-3` with `.option xtrtol=7`, which keeps ngspice from lowering the truncation tolerance to 1 for the XSPICE bridges.

Cause: not proven yet. The failing runs share the raised `xtrtol`, which ngspice lowers by default whenever XSPICE devices are present. The run with `tin` 40 ns late, repeated with `xtrtol=3` and stopped at 8.2 us, passed 7.89 us without a failure, at about 170 CPU seconds per simulated microsecond against 90 with `xtrtol=7`. A run with the default tolerance is slower still (about 240 s per us).

Status: open. A `convert` or `tester` run that stops this way gives no figure, so its row fails. The CI run on commit 0aea4d1 went through at all four corners for both benches.
