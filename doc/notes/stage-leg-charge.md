# Ring frequency with the long starving legs

With the starving legs of `hoot_stage` at 15.6u/2u and 8.6u/2u (PMOS) and 6.4u/4u and 3.5u/4u (NMOS), the extracted pair runs at 25.5 MHz slow and 56.9 MHz fast (ring 1 at `tt`), where the former legs gave 19.2 and 31.2 MHz, and the fast-to-slow ratio rises from 1.63 to 2.23. `ring_noise` scales each state's jitter by the ring's own frequency, so `rj_pct` rises to 0.067 to 0.093% at the four corners and misses the 0.05% row. Both figures come from `signoff sim signoff/hoot.toml rings` and `ring_noise` with the extracted stage and pair, run on a working copy of commit c43ca77 with the stage redrawn for these legs. The same runs gave a bias noise of 25.5 to 27.1 ppm (fast) and 27.1 to 28.5 ppm (slow), under the 30 ppm budget, and `signoff run signoff/hoot_rings.toml` passed with `f_min_drawn` 17.66 MHz.

Cause: the legs' drain nodes (`sp` and `sn`, and `xp` and `xn` in the fast state) now see about twice the drain junction area and three to four times the gate area of the former legs. Between edges each of them rests at its rail. When the inverter's input crosses, that stored charge reaches the output ahead of the leg current, so each stage starts to switch earlier. The DC leg currents at the bank's lines stay within 4% of the former legs (schematic operating point at `tt`), and the output ramps keep their slope (10 to 90% rise 2.35 ns against 2.80 ns), but the stage delay in the fast state falls by half. The ring of the `ring_noise` bench, run alone from the schematic stage at `tt` in a scratch folder, separates the parts:

| Starving legs | Fast (MHz) | Slow (MHz) |
|---|---|---|
| Former legs | 30.7 | 18.5 |
| Former legs, 30 fF added on `sp` and `sn` and 15 fF on `xp` and `xn` | 43.9 | 24.3 |
| Long PMOS legs, former NMOS legs | 42.2 | 22.8 |
| Former PMOS legs, long NMOS legs | 35.8 | 20.1 |
| Long legs | 59.3 | 25.1 |

The slow figures come from one to three periods only. Added capacitance alone on the drain nodes, with the former devices, moves the ring most of the way, which places the cause at those nodes rather than in the leg currents.

Fix: open, and the stage keeps its former legs (7.8u/1u and 4.3u/1u PMOS, 3.9u/2u and 2.15u/2u NMOS). The leg area that brings the bias noise under 30 ppm puts its capacitance on the inverter's source node. Keeping it there needs a way to hold that node's charge off the output (for example a cascode between each leg and the inverter, at the cost of headroom and a bias line), or a leg area between the two sizes that trades noise back for frequency. Neither has been simulated.
