# HOOT datasheet

HOOT is a second-order time-to-digital converter macro on IHP SG13G2 (sg13_lv devices, 1.2 V). It converts the high time of a pulse-width input `tin`, 5 to 250 ns in each 500 ns period of the 2 MHz sample clock `ck`, into a code once a period, with about 10 bits of resolution in a 20 kHz band. Two matched 17-stage current-starved ring oscillators switch between a slow and a fast frequency. Ring 1 runs slow while `tin` is high, and a propagator hands its residue to ring 2 as the pulse `tin2`, so that the output filter cancels the residue of ring 1 and leaves that of ring 2 shaped twice (40 dB a decade). The macro contains the analog core and its logic: the edge counters, the tester mode that measures both rings, and the output filter.

Every figure below says where it comes from: the real-number model, the schematic, or the extracted layout of the ring pair (the benches simulate the drawn pair and stage from their extraction and the other cells from their schematics). Each names the run that made it. The runs are listed in `doc/records.md`.

## Pins

| Pin | Direction | Width | Description |
|---|---|---|---|
| `vdd`, `vss` | supply | | 1.08 to 1.32 V, -40 to 85 C |
| `iref` | in | 1 | reference current, 10 uA into the pin |
| `tin` | in | 1 | pulse-width input, full-swing CMOS, high time 5 to 250 ns |
| `ck` | in | 1 | sample clock, 2 MHz, full-swing CMOS |
| `rst_n` | in | 1 | reset of the logic and enable of the analog core, active low; low is power-down |
| `test` | in | 1 | tester mode |
| `hold_long` | in | 1 | tester hold of 256 sample periods, else 16 |
| `sclk` | in | 1 | tester shift clock, up to 25 MHz |
| `sdo` | out | 1 | tester serial data, four 14-bit counts |
| `coef` | in | 12 | inter-stage coefficient `K`, unsigned Q0.12 |
| `code` | out | 16 | output `y`, unsigned Q4.12 |
| `valid` | out | 1 | `code` holds a conversion |
| `ovr` | out | 1 | over-range: a ring saw no period boundary, or `y` left its range |
| `d1`, `d2`, `db1` | out | 5 each | raw counts of the last period |

Every output changes on the falling edge of the buffered clock, 250 ns after the rise of `ck`. Read the outputs on the next rise of `ck`.

## Conversion

Hold `test` low, write `K` to `coef` (see Calibration) and release `rst_n`. Each rise of `ck` starts a period, and `tin` must rise with it. Ring 1 counts `D1` edges in the period, fewer the longer `tin` is high, and the propagator's pulse gives `DB1` and ring 2's count `D2`. The logic forms

    y = K D1 - (D2 + K DB1) + (D2 + K DB1) of the period before

and puts it out as `code`. In terms of the rings' frequencies (`F_S1`, `F_F1` for ring 1 slow and fast, the gain `G1 = F_F1 - F_S1`, and `T_CK` = 500 ns), a calibrated `K` gives

    y = K (F_F1 T_CK - G1 T_IN) + shaped residue of ring 2

so `code` falls as the high time `T_IN` grows. The residue spans -2 to 2 in `y` and lies almost all above the 20 kHz band. Filter `code` to your band to remove it. The high time follows from the tester counts alone (see Calibration):

    T_IN = T_CK (N_F1 - N y / K) / (N_F1 - N_S1)

where `N` is the hold in periods and `y` is the band-filtered code divided by 4096.

`valid` is low while `ovr` is set, in tester mode, and for the two periods after either, because the filter's difference reaches back one period and the forced ring states of tester mode leave counts that no conversion made. `ovr` is set in a period in which either ring saw no boundary (`tin` stuck high or low, a missing `ck` edge, a high time far outside the range), or in which `y` falls outside 0 to 16. The code then saturates at 0x0000 or 0xFFFF. `ovr` stays set on the load at which the input returns and on the one after, the code is right again from the load after that, and `valid` rises on the fourth load after the input returns.

## Input timing

| Parameter | Min | Max | Unit |
|---|---|---|---|
| High time of `tin` | 5 | 250 | ns |
| Rise of `tin` against rise of `ck` | -40 | 40 | ns |
| Period of `tin` | equal to that of `ck` | | |
| `sclk` period | 40 | | ns |
| `sclk` start after the end of the tester hold | 200 | | ns |
| High time of `test` | 500 | | ns |

Both rings count from one rise of the buffered `tin` to the next, so the period of `tin` must equal the period of `ck` from one sample to the next, and every movement of the rising edge of `tin` is converted as signal. A rising edge that wanders by 40 ns at 10 kHz changes the period by up to 1.26 ns and reads as about 14 codes. The rise of `tin` must stay within 40 ns of the rise of `ck`, because the counts of each ring are loaded into the output 250 ns after `ck` rises and are written at most 170 ns after `tin` rises (`make skew` ran 40 ns early and late with no bad sample at `tt` and `ss_cold`, `doc/records.md`). Requirements on the jitter and wander of `tin` are under Requirements on the chip.

## Tester mode and calibration

Raise `test`. Counted in falling edges of the buffered clock from the rise of `test`, both rings are forced slow at edge 3, counted slow from edge 4 to edge `4 + N`, and counted fast from edge `5 + N` to edge `5 + 2N`, where `N` is 16, or 256 with `hold_long` high. `tin` and `ck` must keep running. The logic then loads the four counts into a 56-bit shift register at the first rising edge of `sclk` at which it sees the end, and shifts them out on `sdo`, most significant bit first, in the order `N_S1`, `N_F1`, `N_S2`, `N_F2`, one bit on each further rising edge of `sclk`. If `sclk` starts after the hold has ended, the MSB of `N_S1` is on `sdo` after the third rising edge of `sclk`. `sclk` must not start within 200 ns of the end of the hold, because the counts can still change for two ring periods. Lowering `test` returns to conversion. `valid` rises on the fifth load after `test` falls, because the tester flag stays up on the first two loads after `test` falls and the two codes after those still reach back to forced counts.

The 16-period hold takes 37 periods (18.5 us) and gives `K` to about 3%. The 256-period hold takes 517 periods (259 us) and is the calibration: it gives `K` to about 0.2%.

Calibrate as follows:

1. Run tester mode with `hold_long` high and read the four counts.
2. Write `coef = round(4096 (N_F2 - N_S2) / N_F1)`.
3. Take the absolute gain of the conversion from the same counts: `G1 = (N_F1 - N_S1) / (N T_CK)`, in counts per ns when `T_CK` is in ns. It moves by about 7% over the corners (10.5 MHz at `ff_hot`, 12.0 MHz at `tt`), and calibrating `K` does not remove it. The high-time formula under Conversion uses it.

Repeat the calibration after a change of supply or temperature that moves `G1` by more than your gain budget. The sensitivities below give the change.

## Power-down and start-up

`rst_n` low resets the logic and turns the analog core off: both rings stop in a state from which each starts with one edge, the bias bank and every starving source are off, and no node floats. When `rst_n` rises, a boost in the bias bank slews its lines, both rings run at full swing within 53 to 95 ns, and their frequencies settle to 0.1% within 2.3 to 2.9 us. Discard the codes of the first 3 us (six periods) after `rst_n` rises, even where `valid` is high. `valid` rises no earlier than the fourth load after `rst_n` rises, because the first load is over range, with no write before it, and `valid` stays low for the two loads after it.

## Electrical characteristics

Figures at the corners of the specification. `tt` is typical devices at 1.2 V and 27 C, `ss_cold` slow devices at 1.08 V and -40 C, `ss_hot` slow devices at 1.08 V and 85 C, and `ff_hot` fast devices at 1.32 V and 85 C.

| Parameter | `tt` | `ss_cold` | `ss_hot` | `ff_hot` | Unit | Source and run |
|---|---|---|---|---|---|---|
| SNDR, 10 kHz sine of 120 ns about 125 ns, 20 kHz band | 65.66 | 64.45 | 64.43 | 65.41 | dB | model, CI run of 1a18d94 |
| SFDR, same sine | 77.71 | 76.86 | 76.99 | 78.11 | dB | model, CI run of 1a18d94 |
| Gain mismatch after calibration (256-period hold) | 0.022 | 0.029 | 0.066 | 0.026 | % | model, CI run of 1a18d94 |
| Coefficient written by the tester | 1589 | 1446 | 1420 | 1640 | Q0.12 | model, CI run of 1a18d94 |
| Ring 1 slow / fast | 19.19 / 31.20 | 19.82 / 30.51 | 21.16 / 32.32 | 15.89 / 26.35 | MHz | extracted pair, CI run of 37706b2 |
| Ring 2 slow / fast | 19.15 / 31.25 | 19.78 / 30.55 | 21.14 / 32.34 | 15.85 / 26.40 | MHz | extracted pair, CI run of 37706b2 |
| Cycle jitter, fast / slow state (estimate from `.noise`) | 0.0358 / 0.0330 | 0.0317 / 0.0305 | 0.0346 / 0.0342 | 0.0337 / 0.0302 | % | extracted stage, CI run of 37706b2 |
| Analog power | 114.2 | 77.5 | 86.9 | 155.9 | uW | extracted pair, CI run of 37706b2 |
| Start-up, `rst_n` rise to full swing of both rings | 66.3 | 95.0 | 85.0 | 53.1 | ns | extracted pair, CI run of 37706b2 |
| Settling to 0.1%, ring 1 / ring 2 | 2446 / 2478 | 2342 / 2342 | 2936 / 2905 | 2552 / 2552 | ns | extracted pair, CI run of 37706b2 |
| Supply current 1 us after `rst_n` falls | 0.032 | 0.0028 | 0.041 | 0.66 | uA | extracted pair, CI run of 37706b2 |
| Tester count error, 16-period hold | 0.86 | 0.25 | 0.34 | 0.57 | counts | extracted pair, CI run of 37706b2 |

### Sensitivity to supply and reference

Each ring's frequency moves with the supply and follows the reference current. The figures below come from the `sensitivity` bench (schematic leaf cells, extracted ring pair) in `make sweeps` on commit 45f74b4, each the change of one run against the corner's own supply and 10 uA reference, with the supply raised by 10 mV while the reference source stays put, or `iref` raised by 1%. Ring 2 is within 4% of ring 1 in every figure (`doc/plots/corners.txt`).

| Parameter | `tt` | `ss_cold` | `ss_hot` | `ff_hot` | Unit |
|---|---|---|---|---|---|
| Ring 1 slow / fast | 19.195 / 31.222 | 19.828 / 30.531 | 21.164 / 32.332 | 15.893 / 26.373 | MHz |
| Conversion gain `G1 = F_F1 - F_S1` | 0.01203 | 0.01070 | 0.01117 | 0.01048 | counts/ns |
| Ring 1 against supply, slow / fast state | -1083 / -905 | -617 / -341 | -638 / -221 | -1086 / -1053 | ppm/mV |
| Ring 1 against `iref`, slow / fast state | 1.060 / 1.009 | 1.033 / 0.978 | 0.882 / 0.743 | 1.112 / 1.099 | ppm/ppm |

Both states move together, so a 1 mV step of the supply moves the gain `G1` by only about 0.06% at `tt`, while each count moves by about 0.1%.

## Requirements on the chip

The rings' frequencies follow the supply and the reference current, so in-band noise on either scales every count as the bias bank's own noise does. The model takes both as inputs, scaled by the sensitivities above at its corner, and the figures below come from model sweeps with every other noise term on (`make sweeps`, results in `doc/sweeps.md`).

| Input, rms in 100 Hz to 20 kHz | 1 dB of SNDR loss, `tt` / `ss_cold` | 58 dB SNDR, `tt` / `ss_cold` | Unit |
|---|---|---|---|
| Supply noise on `vdd` | 21.6 / 55.5 | 98 / 195 | uV |
| Noise of the reference current | 18.3 / 20.1 | 82 / 69 | ppm |
| Period jitter of `tin` | 2.52 / 2.85 | 11.9 / 10.4 | ns |
| Wander of the rising edge of `tin` | 0.297 / 0.329 | 1.35 / 1.15 | ns |

Design the supply and the reference of the macro to the smaller of the two corners, 21.6 uV and 18.3 ppm for 1 dB of loss, since `tt` has the larger supply sensitivity. The supply figures assume that the reference current does not follow the supply. A reference fed through a resistor from the same supply adds about 100 ppm/mV and would lower them. Period jitter of `tin` that is white from one period to the next is shaped by the difference that the counts take, so it is tolerated up to a few ns. Wander of the rising edge inside the band is converted as signal, so it must stay below 0.3 ns rms for 1 dB of loss. Each figure is fitted to a sweep of the model with every other noise term on, one seed a point, and the sweep's single runs scatter by about 0.5 dB (`doc/plots/requirements.txt`, `make sweeps` on commit 45f74b4). They come from the model and were not run on transistors.

## Plots

![Output spectrum at tt](plots/spectrum_tt.png)

The output spectrum of the model at `tt` (`make sweeps`, `make plots` on commit 45f74b4) shows the 10 kHz tone, a flat floor in band and the shaped noise rising at 40 dB a decade above it.

![SNDR against input amplitude](plots/sndr_amplitude.png)

![SNDR against supply noise](plots/sndr_supply_noise.png)

![SNDR against reference noise](plots/sndr_reference_noise.png)

![SNDR against period jitter of tin](plots/sndr_tin_jitter.png)

![SNDR against edge wander of tin](plots/sndr_tin_wander.png)

![Ring frequencies over the corners](plots/ring_frequencies.png)

The ring frequencies come from the `sensitivity` bench, the SNDR curves from the model, each point one run of 20,000 samples. The drawn ring pair is shown in the README. The routed logic, from the `flow` bench on commit a97266c, is below.

![Routed logic](plots/logic_layout.png)
