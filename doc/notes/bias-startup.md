# Slow start-up of the bias lines

With 12.9 kOhm and 6 pF on each ring line, both rings reached full swing 796 ns after the supply ramp at `tt` and `ss_cold`, close to the 1000 ns limit. During the ramp the `vbp` lines follow `vdd` through the decoupling, and the 10 uA PMOS branch must then discharge about 20 pF in all.

Fix: 28.5 kOhm (rhigh, 1 um by 20 um) with 0.9 pF of MOS decoupling on each line, because the 17 starving gates already add about 2.7 pF. The time constant stays near 100 ns and start-up takes 446 ns at `tt` and 444 ns at `ss_cold`. The in-band bias noise rose from 26 to 28 ppm.
