# Time step collapses at a ring-1 edge

Three `convert` runs at `tt` stopped with "Timestep too small" (step 6.25e-22 s, cause unrecorded): the first cut at 10.77 us and the run with `tin` 40 ns late at 7.89 us, while the run with `tin` 40 ns early and the nominal run went through. Each time the step collapsed in the middle of an edge of `r1`, the tap that also feeds the logic's input bridge. All three runs used `reltol=1e-3` with `.option xtrtol=7`, which keeps ngspice from lowering the truncation tolerance to 1 for the XSPICE bridges.

Cause: not found yet. The failing runs share the raised `xtrtol`, which ngspice lowers by default whenever XSPICE devices are present, so it is the first suspect. A run with the default tolerance is about twice as slow.

Status: open. A `convert` or `tester` run that stops this way gives no figure, so its row fails. The CI run on commit 0aea4d1 went through at all four corners for both benches.
