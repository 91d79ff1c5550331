# Node capacitance read 0.17 A/V in ring_noise

The `ring_noise` bench measures the stage's node capacitance with an AC run before `.noise`. The reference source carried `ac 1`, which `.noise` needs on its input source, and it also drove the AC run, so the measured admittance was that of the reference path and not of the node.

Fix: the bench sets the source's AC value to 0 around the AC run and back to 1 for `.noise`. The node then reads 62 fF at `tt`.
