# PSRR attempt 2: a pass device of twice the width

At 1.5 V and 20 mA the pass device has 300 mV across it and sits near the edge of saturation, so its own gain gm/gds is about 20 dB (108 mS over 9.9 mS at slow_hot on the schematic) and little is left for the loop at 10 kHz. We doubled the pass device to 16,000 um (16 units of 1,000 um at 0.45 um) to lower its overdrive and move it further into saturation. Everything else stayed at the design point (driver degeneration 300 Ohm, PI zero 25 kHz).

The run of 24 December 2026 drew and extracted that design point with the sign-off's extraction and ran the psrr, loop and dropout benches with `urban_sizer.bench` on the extracted netlist at every corner.

| Corner | PSRR 10 kHz at 1.5 V (dB), design point | PSRR 10 kHz at 1.5 V (dB), 16,000 um | PM at 3.6 V, 20 mA (deg) | PM at 1.5 V, 0.1 mA (deg) | Dropout (mV) |
|---|---|---|---|---|---|
| typical | -38.8 | -41.4 | 59.3 | 70.7 | 95.1 |
| slow_cold | -36.7 | -38.7 | 57.0 | 73.3 | 116.6 |
| slow_hot | -29.2 | -31.3 | 75.7 | 62.5 | 151.4 |
| fast_hot | -36.0 | -38.7 | 72.7 | 51.3 | 92.5 |
| fast_cold | -44.3 | -47.0 | 46.6 | 73.1 | 69.9 |
| sf_cold | -43.1 | -45.3 | 59.4 | 69.9 | 92.8 |
| fs_hot | -30.5 | -32.8 | 68.0 | 63.8 | 105.7 |

Doubling the width gains 2 to 3 dB at every corner and leaves slow_hot 19 dB short of -50 dB, at twice the pass area. The phase margin at fast_cold, 3.6 V and 20 mA falls to 46.6 deg. We kept the design point.
