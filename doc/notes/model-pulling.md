# Pulling of ring 1 in the model

The model carries the pull of ring 1 by ring 2 as a frequency term `pulling_ppm` sin(2 pi (phase2 - phase1)) on ring 1. The recorded figure from `make pulling` on the extracted pair at `tt` is 372 ppm, against 173 ppm from its control run with nothing joining the rings (README, "Pulling of ring 1 by ring 2"). The term goes into the `model` bench only if 372 ppm moves the SNDR by more than 0.5 dB.

All figures below come from the model, run in sine mode (20,000 samples) with the parameters that the `model` bench wrote at `tt` (`signoff sim build/model.toml model --corner tt --samples 0`, rings and ring_noise on the extracted ring pair and stage): ring frequencies 19.1882 / 31.1968 MHz (ring 1) and 19.1519 / 31.2517 MHz (ring 2), cycle jitter 0.0358% / 0.0330%, and the fitted bias noise of 33.3 ppm (fast) and 37.7 ppm (slow). Only `pulling_ppm` and `seed` were changed, over seeds 1 to 20.

| `pulling_ppm` | Mean SNDR | Range over the seeds | Change against 0 ppm, mean | Change, standard deviation | Change, range |
|---|---|---|---|---|---|
| 0 | 65.80 dB | 64.88 to 67.00 dB | | | |
| 173 | 65.88 dB | 64.90 to 67.09 dB | +0.07 dB | 0.30 dB | -0.40 to +0.56 dB |
| 372 | 65.70 dB | 64.67 to 66.61 dB | -0.10 dB | 0.41 dB | -1.08 to +0.68 dB |

The pull moves the mean SNDR by -0.10 dB at 372 ppm, with a standard error of 0.09 dB over the 20 seeds. Within one seed the SNDR moves by up to 1.08 dB either way, and by up to 0.56 dB at the control's 173 ppm, because the pull moves the ring edges at which the cycle jitter is drawn and so changes the noise itself. With the noise off, the SNDR (quantization alone) was 74.33 dB at 0 ppm, 74.44 dB at 173 ppm, 74.61 dB at 372 ppm, 72.37 dB at 1000 ppm and 65.87 dB at 3000 ppm.

The recorded pull moves the SNDR by well under 0.5 dB, so the `model` bench runs with `pulling_ppm` 0 and measures no pull of its own. The term stays in the model for a larger pull, which begins to cost SNDR near 1000 ppm.
