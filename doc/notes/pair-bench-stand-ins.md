# Pair bench fed from the schematic bias bank

The first `pair` bench fed the extracted pair from the schematic `hoot_bias` and `hoot_drive`. Its frequencies were met, but row `f_min_drawn` failed, because signoff holds a row of kind `analog` to cells that are all laid out, and the bank and the drivers are not drawn.

Fix: the bench stands in for both. The bank's diode branches (the NMOS diode and mirror and the PMOS diode) carry the reference at each corner, and each line goes through its resistor to its MOS decoupling, all sized as in `hoot_bias`. Ideal sources with 200 ps edges drive the state lines and hold the hold lines released. With the bank of 12u/20u diodes, `f_min_mhz` of the extracted pair at `tt` was 19.062 MHz fed from the schematic bank and 19.065 MHz from the stand-ins (signoff runs of the `pair` bench). Note that the stand-in must follow `hoot_bias` whenever the bank's devices change.
