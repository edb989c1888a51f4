# PSRR attempt 4: the gate diode held at the pass device's VSD

The first three attempts varied the Miller capacitor, the driver and the pass device's width and length, and left the row 17 dB short at slow_hot, 1.5 V, 20 mA. This attempt takes the first of the two levers that the third design review measured. The pass device is 16,000 um (16 units of 1,000 um at 0.45 um), the gate diode 60 um, and a cascode holds the diode's drain a little below VOUT, so the diode sees about the pass device's own VSD (the held gate diode note describes the circuit and how it was chosen). The driver's clamp went from 1.5 to 2 times the dropout sink, because the held diode needs about the same sink current in dropout as at 20 mA and the driver needs headroom below the clamp. Nothing else of the loop changed.

## Runs

The sign-off run of commit a7bd36f on 25 December 2026 extracted the block and ran the psrr bench at every corner. The loop-stage study then ran on that run's extracted netlist (`make loop-stages`), and its table is in the loop-stage report. At 1.5 V and 20 mA, where the sign-off run of commit 2ac3ea2 read -28.9 dB at slow_hot:

| Corner | PSRR 10 kHz, this attempt (dB) | T (dB) | Amplifier (dB) | Driver (dB) | Pass stage (dB) | Open-loop VOUT (dB) | Open-loop ea_out (dB) | Crossover (kHz) |
|---|---|---|---|---|---|---|---|---|
| typical | -48.9 | 45.6 | 26.9 | -0.8 | 25.8 | -3.3 | -34.2 | 1122 |
| slow_cold | -49.0 | 43.8 | 26.5 | -3.4 | 26.9 | -5.2 | -38.4 | 1068 |
| slow_hot | -41.7 | 39.7 | 25.7 | -3.0 | 23.1 | -2.0 | -31.4 | 497 |
| fast_hot | -44.4 | 44.1 | 26.4 | 0.2 | 23.8 | -0.3 | -29.2 | 675 |
| fast_cold | -53.7 | 48.7 | 27.7 | -0.1 | 27.4 | -5.1 | -37.3 | 1676 |
| sf_cold | -54.2 | 48.1 | 28.7 | -1.7 | 27.3 | -6.1 | -38.9 | 1159 |
| fs_hot | -38.3 | 41.2 | 24.2 | -0.1 | 23.3 | +2.9 | -23.5 | 772 |

The divider is -6.1 to -6.3 dB at every corner. At fast_cold and 3.6 V the crossover is 1.87 MHz, with 64.2 deg in the study deck, and the sign-off's least phase margin over every corner, supply and load is 51.8 deg, at fast_hot, 3.6 V, 0.1 mA. At 3.6 V PSRR stays met, -51.5 dB at worst, at slow_hot.

## Reading

The held diode raised the loop gain at 10 kHz by 4.5 to 9.7 dB over the corners, against the loop-stage table of commit 2ac3ea2. Most of it is the pass stage, whose output resistance rose with its conductance cancelled (23.1 dB at slow_hot against 17.1 dB before), and the rest the driver (-3.0 against -6.7 dB), whose sink grew with the clamp. The open-loop ripple improved by much less than on the schematic. With the loop open, ea_out carries -23.5 to -38.9 dB of the VIN ripple through the amplifier's bias, tails and fold mirror on VIN, and the driver and pass stage add 20 to 27 dB to that, so the amplifier, not the pass stage, now sets the open-loop ripple at most corners. At fs_hot it is +2.9 dB.

PSRR at 1.5 V is now -38.3 dB at worst (fs_hot) and -41.7 dB at slow_hot, against -50 dB. The row stays open in `signoff/pending` with those figures. The plan's next levers answer exactly these two gaps: a quiet supply for the amplifier's VIN-side devices lowers the open-loop ripple, and a PI zero that follows the load raises T at 10 kHz.
