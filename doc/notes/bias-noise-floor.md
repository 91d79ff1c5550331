# Bias noise above 30 ppm in the slow state

`ring_noise` printed 39.9 to 44.1 ppm in the fast state and 45.5 to 47.7 ppm in the slow state at the four corners (schematic bank, schematic stage), against 30 ppm. The per-device `.noise` summary at `tt` split the slow-state 45.5 ppm as follows: the stages' own base PMOS starving legs 27.7 ppm, the reference diode 20.3, the PMOS diode 18.4, the vbp line resistor 15.8, the NMOS mirror 12.1, the base NMOS starving legs 9.1 and the vbn line resistor 8.5.

Cause: two parts. The stages' starving legs (7.8 um2 each) carry their own flicker noise, and in the slow state the base PMOS leg alone holds the P edge, so the 17 stages leave 29 ppm before the bank adds anything. In the bank, the channel thermal noise of the three 10 uA mirror devices is a floor of about 18 ppm that area cannot lower, because their transconductance is set by the 10 uA branches and by the inversion level that the starving legs share.

Fix in the bank: the NMOS diode and mirror are 21.9u/40u each (876 um2) and the PMOS diode 100u/20u (2000 um2), so their flicker noise falls by half, and the line resistors drop to 14.9 kOhm (vbn) and 7.2 kOhm (vbp). `ring_noise` then prints 33.2 to 34.1 ppm (fast) and 37.6 to 38.2 ppm (slow) over the four corners (`signoff sim signoff/hoot.toml ring_noise`, schematic bank, extracted stage), so the row is still missed, and the stages' PMOS legs now dominate. The 40 um gates set vbn 6 mV lower at `ss_cold` and 6 mV higher at `ff_hot` than the former 20 um diode did (schematic operating points), which moves the NMOS edge currents by about 4% at those corners.

The remaining fix belongs to `hoot_stage`. PMOS legs of twice the width at L = 2 um (15.6u and 8.6u) and NMOS legs at L = 4 um (6.4u and 3.5u) keep the edge currents within 3% at `tt` and bring the same bank to 25.7 to 27.2 ppm (fast) and 27.3 to 28.8 ppm (slow) at the four corners (schematic bank and a copy of the schematic stage with these legs, the bench's deck run in a scratch folder). The larger legs add about 2 pF of gate load to each line and change the ring frequencies, so `rings` must be rerun with them.

With `hoot_stage` redrawn with these legs (a working copy of commit c43ca77), `ring_noise` printed 25.5 to 27.1 ppm (fast) and 27.1 to 28.5 ppm (slow) at the four corners, within the budget. The same legs nearly doubled the fast ring frequency and raised the jitter estimate to 0.067 to 0.093%, past its row, as the note "Ring frequency with the long starving legs" describes, so the stage keeps its former legs and the bias noise stays above its budget.
