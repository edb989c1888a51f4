# PSRR attempt 3: a longer and wider pass device

The pole model of the first attempt gave the most PSRR for a pass device of lower gds at the same current. We drew the pass device at 16,000 um and 1.0 um long (16 units of 1,000 um), which keeps its W/L near the design point's and lowers its gds. Everything else stayed at the design point (driver degeneration 300 Ohm, PI zero 25 kHz).

The run of 24 December 2026 drew and extracted that design point with the sign-off's extraction and ran the psrr, loop and dropout benches with `urban_sizer.bench` on the extracted netlist at every corner.

| Corner | PSRR 10 kHz at 1.5 V (dB), design point | PSRR 10 kHz at 1.5 V (dB), 16,000 um by 1 um | PM at 3.6 V, 20 mA (deg) | PM at 1.5 V, 0.1 mA (deg) | Dropout (mV) |
|---|---|---|---|---|---|
| typical | -38.8 | -43.2 | 41.6 | 56.8 | 121.2 |
| slow_cold | -36.7 | -42.7 | 38.9 | 53.7 | 133.3 |
| slow_hot | -29.2 | -32.9 | 56.0 | 54.6 | 165.8 |
| fast_hot | -36.0 | -38.6 | 53.3 | 48.1 | 122.2 |
| fast_cold | -44.3 | -49.5 | 33.5 | 55.5 | 93.9 |
| sf_cold | -43.1 | -49.0 | 42.6 | 53.1 | 110.8 |
| fs_hot | -30.5 | -32.7 | 48.3 | 57.2 | 138.3 |

The longer device gains 2 to 6 dB, most at the cold corners, and slow_hot stays 17 dB short. Its larger gate capacitance pulls the gate pole into the 20 mA crossover, so the phase margin at 3.6 V and 20 mA fails at four corners. We kept the design point, and the row psrr_10k stays open at 1.5 V.

Together with the pole model's analysis, these runs show that the row is out of reach for this topology. Meeting it needs either more loop gain at 10 kHz, which the amplifier's wiring poles forbid at 20 mA, or a pass stage whose gain does not collapse with 300 mV across it, such as a cascoded or charge-pumped gate drive.
