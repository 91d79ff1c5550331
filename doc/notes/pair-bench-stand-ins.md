# Pair bench fed from the schematic bias bank

The first `pair` bench fed the extracted pair from the schematic `hoot_bias` and `hoot_drive`. Its frequencies were met, but row `f_min_drawn` failed, because signoff holds a row of kind `analog` to cells that are all laid out, and the bank and the drivers are not drawn.

Fix: the bench stands in for both. The bank's diode branches (the NMOS diode and mirror and the PMOS diode) carry the reference at each corner, and each line goes through its resistor to its MOS decoupling, all sized as in `hoot_bias`. Ideal sources with 200 ps edges drive the state lines and hold the hold lines released. With the bank of 12u/20u diodes, `f_min_mhz` of the extracted pair at `tt` was 19.062 MHz fed from the schematic bank and 19.065 MHz from the stand-ins (signoff runs of the `pair` bench). Note that the stand-in must follow `hoot_bias` whenever the bank's devices change.

The state and hold lines were first driven by ideal sources with no source impedance, so the extracted pair's switching could not pull them. They are now fed through the output resistance of `hoot_drive`, found at `tt` from the operating point with 10 uA forced into and out of each output: 500 Ohm for the last stage's 4 um PMOS (a line high), 330 Ohm for its 2 um NMOS (a line low), and 2.4 kOhm and 3.1 kOhm for the inverters of `hold` and `hold_b`. Every state line gets the larger 500 Ohm behind its 200 ps edge. `pair` then gave `f_min_mhz` 19.142 MHz at `tt`, 19.782 MHz at `ss_cold` and 16.110 MHz at `ff_hot` (signoff runs of `pair`, extracted pair), the same to their four printed digits as with the ideal sources in the CI run of 37706b2 (16.1101 MHz at `ff_hot` before and after).
