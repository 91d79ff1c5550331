# Core benches slowed by the XSPICE bridges

The first `convert` run at `tt` had used 25 CPU minutes and had not finished. ngspice lowers the truncation tolerance `trtol` from 7 to 1 whenever a deck holds XSPICE devices, and the logic's bridges are such devices, so the whole transistor core took about three times as many time steps as without the logic.

Fix: the benches with logic set `.option xtrtol=7`, which keeps ngspice's usual tolerance, and cap the step at 0.5 ns so that every ring edge still falls on several time points. A 3 us stretch of `convert` at `tt` then took 162 CPU seconds (54 s per simulated microsecond) against about 75 s with a 0.2 ns cap, and the analog power of the two runs agreed within 0.5%.
