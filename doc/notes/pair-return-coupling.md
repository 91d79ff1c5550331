# Ring-to-ring coupling through the return wires

In the first drawing of `hoot_rings`, each ring was closed by a Metal4 wire from its last stage back to its first, laid over the NMOS starving legs next to the shield. The two return wires were 6.2 um apart, and the shield then held only Metal1 to Metal3. Magic's extraction (`signoff extract signoff/hoot_rings.toml hoot_rings`) gave 0.84 fF between `xring1_n16` and `xring2_n16`, the only capacitor between nodes of the two rings, so one ring's phase would have pulled the other's frequency.

Fix: the return wires run over the PMOS starving legs on the far side of each row, 28 um apart, and the shield carries Metal4 too. The same extraction then has no capacitor between nodes of the two rings. Only `vbn1` and `vbn2` keep 0.27 fF between them, against about 70 fF of wiring and 0.9 pF of decoupling on each line.
