# Bias bank flicker noise

The first bias bank used mirror devices of about 4 um² and gave 180 to 190 ppm rms of in-band relative current noise on a ring's lines (100 Hz to 20 kHz, from `.noise` on `hoot_bias`), against a budget of 35 ppm. Flicker noise of the small diodes and mirrors dominated.

Fix: the NMOS diode and mirror are 12 um / 20 um and the PMOS diode is 50 um / 10 um, built from fingers of 10 um or less. The same weighted estimate then gave 28 ppm at `tt` and 32 ppm at `ss_hot`. The `ring_noise` bench, which also counts the stages' own starving devices, prints 41.6 ppm at `tt`, so the budget is still missed there.
