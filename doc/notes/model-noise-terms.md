# Noise terms of the model SNDR at tt

The `model` bench gives an SNDR of 65.7 dB at `tt` (`signoff sim build/model.toml model --corner tt --samples 0`). To see which term sets it, the model was rerun with each noise term alone, on the parameters that this bench run wrote (ring frequencies and driver delays from `rings` on the extracted pair, cycle jitter and fitted bias noise from `ring_noise` on the extracted stage with the schematic bias bank). Every figure below comes from the model, sine mode, 20,000 samples, seeds 1, 2 and 3.

| Terms on | SNDR (dB), seeds 1 / 2 / 3 |
|---|---|
| none (quantization only) | 74.33 (no noise, one run) |
| cycle jitter only (0.0358% fast, 0.0330% slow) | 72.89 / 71.77 / 71.76 |
| bias noise only (33.3 ppm fast, 37.7 ppm slow) | 65.88 / 65.90 / 66.69 |
| bias noise, white part only | 68.83 / 69.48 / 69.08 |
| bias noise, 1/f part only | 68.31 / 67.82 / 68.39 |
| all, as the bench runs | 65.66 / 65.44 / 66.51 |
| all, with 70 uV rms of supply noise in band | 60.23 / 59.31 / 59.62 |

The bias noise sets the SNDR. Its white and 1/f parts weigh about the same in band, and together they cost about 8 dB against quantization alone. The cycle jitter alone gives about 72 dB and costs only about 0.2 dB beside the bias noise. Supply noise of 70 uV rms (at the default -990 and -960 ppm/mV) takes the SNDR to about 60 dB, so the supply must stay well below that for the margin to the specification's 58 dB to hold.
