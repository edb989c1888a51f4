# PSRR attempt 6: a smaller Miller capacitor with a zero that follows the load

This attempt takes the last change of the fourth design review. The Miller capacitor falls from 15 pF to 6 pF, which raises the loop gain at 10 kHz, and its nulling resistor follows the load, so that the zero sits low at light load and high at full load. The start device, the cascoded amplifier supply and the pass device are those of attempt 5.

## Design

The nulling resistor runs from mz, the Miller capacitor's lower plate, to d_ref in two parts. The Miller side, 24 rppd units of 0.5 um by 58.3 um (719 kOhm), is shunted by a triode hv NMOS, MZERO_SWITCH. The d_ref side, 8 units of 0.5 um by 55.6 um (229 kOhm), stays fixed. The sizer sets the fixed part from a full-load zero of 116 kHz and the whole from a no-load zero of 28 kHz.

The switch's gate nz stands on a long hv NMOS diode, MZERO_DIODE, which carries a copy of the pass current from MZERO_SENSE, an hv PMOS of 0.6 um at the pass device's 0.45 um length on the pass gate, 1/26,700 of the pass device. The diode's source dr is a copy of the d_ref level, an lv NMOS diode of the load diode's size fed by an hv PMOS on pb at the load diode's current. So the switch's VGS is the diode's, whatever the corner, and its channel conductance grows with the load, about linearly in weak inversion and as its square root above. The new parts take 0.2 uA at no load, and the planned quiescent current is 38.4 uA.

| Device | Type | W / L (um) | Terminals (d, g, s) |
|---|---|---|---|
| MZERO_SWITCH | hv NMOS | 1 / 4 | mz, nz, zmid |
| MZERO_SENSE | hv PMOS | 0.6 / 0.45 | nz, gate, VIN |
| MZERO_DIODE | hv NMOS | 0.5 / 9 | nz, nz, dr |
| MZERO_SOURCE | hv PMOS | 0.49 / 2 | dr, pb, VIN |
| MZERO_LEVEL | lv NMOS | 2 / 3 | dr, dr, VSS |

A new bench, `benches/zero.sp`, measures the zero in the regulating loop. It drives the loop as the loop bench's voltage injection does and reads the frequency at which the voltage across the Miller capacitor equals the voltage across the whole nulling resistor, since one current flows through both.

## Trials

We ran the trials on copies of the schematic netlist of commit 4607dc5 and of its extraction, edited by short scripts that are not committed, and on eight builds with other Miller capacitors, zeros or devices, each drawn and extracted with `signoff extract`, on 26 December 2026.

The review placed the switch on the d_ref side of the resistor. On the schematic, that drawing's loop bench needed a fallback at 6 of its 80 points (8 corners, 5 loads, both supplies), failed every step at 4 and was aborted by ngspice at 3, all at 3.6 V. With the sense chain but no switch, or with the switch's gate on d_ref or on a fixed voltage, every solve at the ten points that had failed converged at once, so the fault lay in the switch's gate following the pass gate while its channel joined d_ref. An hv diode and switch, or a current limit on the sense copy, did not help. With the switch on the Miller side all 80 loop runs converged without a fallback, and so it was drawn. On the schematic the switched part at 23, 30 and 30 units against a fixed part of 12, 12 and 10 units gave a least margin of 46.3, 50.4 and 48.4 deg, at fast_hot, 3.6 V, 0.1 mA.

At 3.76 pF, the review's value, the first sign-off run (commit 4607dc5, in the checkout) met psrr_10k at every corner and supply, the worst -57.2 dB at slow_hot, 3.6 V, but failed two of the project's own rows. The start-up inrush read 42.3 mA and the power-up inrush 48.2 mA at fast_cold, 20 mA, against 40 mA (23.0 and 23.1 mA in attempt 5). The waveform shows bursts of pass current about 0.75 us apart while VOUT is under 0.2 V, where the bench's load is a 10 Ohm resistor. On that extraction a switch held off made the bursts larger (72 mA), a switch held on removed them (22.8 mA) but left 23.5 deg at fast_hot, 0.1 mA, and 2 pF on nz changed nothing. A larger Miller capacitor slows the amplifier's output and lowers the crossover, so we rebuilt the block at 5, 6 and 7 pF with the same zero frequencies, and at 6 pF with lower no-load zeros. The review's 3.76 pF is a plan choice that this attempt found wrong.

A `.ci/run` of the 6 pF block with the 33 kHz zero, commit a7b962e, on a clean clone on 26 December 2026, ended SIGNOFF OPEN with all six faults caught and no solve fallback, and met psrr_10k everywhere, the worst -58.6 dB at slow_hot, 3.6 V. But its amplifier gain read 61.9 dB at fast_hot, 1.5 V, 20 mA, against 70.3 dB in attempt 5 and a limit of 60 dB. With the switch's gate held at EN the same extraction read 82.9 dB there. At that point 0.34 nA flowed from zmid into d_ref. We read it as the thin-oxide switch's gate current, since the resistors' junctions to the substrate would draw current the other way. That current follows nz, which follows the pass gate, so the pass gate fed back into the amplifier's first stage. With a thick-oxide diode and switch of the same sizes the gain read 87.7 dB, and the start-up bursts were gone as well, so the block was drawn that way, with a no-load zero of 28 kHz for margin at fast_hot.

| Diode and switch, Miller capacitor, no-load zero | Start-up inrush, fast_cold, 20 mA (mA) | Power-up inrush, fast_cold, 20 mA (mA) | Margin, fast_hot, 3.6 V, 0.1 mA (deg) | Margin, fast_cold_wcs, 3.6 V, 20 mA (deg) | PSRR, slow_hot, 1.5 V (dB) | PSRR, slow_hot, 3.6 V (dB) |
|---|---|---|---|---|---|---|
| thin oxide, 3.76 pF, 33 kHz | 42.3 | 48.2 | 52.1 | 47.7 | -63.4 | -57.2 |
| thin oxide, 5 pF, 33 kHz | 34.9 | 41.8 | 50.0 | 67.7 | -62.2 | -58.0 |
| thin oxide, 6 pF, 33 kHz | 30.4 | 36.4 | 48.4 | 74.0 | -59.7 | -58.6 |
| thin oxide, 6 pF, 28 kHz | 34.1 | 39.8 | 52.4 | 73.0 | -59.7 | -58.6 |
| thin oxide, 6 pF, 24 kHz | 37.4 | 42.8 | 55.7 | 72.2 | -59.6 | -58.6 |
| thin oxide, 7 pF, 33 kHz | 26.5 | 23.9 | 47.1 | 77.3 | -57.3 | -59.4 |
| thick oxide, 6 pF, 33 kHz | 23.1 | 25.0 | 47.6 | 74.5 | -59.7 | -58.6 |
| thick oxide, 6 pF, 30 kHz | 23.1 | 25.9 | 49.9 | 74.0 | -59.8 | -58.6 |
| thick oxide, 6 pF, 28 kHz, as built | 23.2 | 27.1 | 51.4 | 73.6 | -59.8 | -58.6 |

Each row is one extraction of its own build, and the powerup and startup columns are the benches at those points only, not at every corner.

## Sign-off run

`.ci/run` on a clean clone of commit 6a3d0ff with an empty HOME, on 26 December 2026, 8 cores, extracted the block and ran every bench. It ended SIGNOFF OPEN with every planted fault caught and no solve fallback, and the spec is open only on node_wiring and model_tracking. PSRR at 10 kHz and 20 mA:

| Corner | Attempt 5, commit 01c75b9, 1.5 V (dB) | This attempt, 1.5 V (dB) | This attempt, 3.6 V (dB) |
|---|---|---|---|
| typical | -67.0 | -64.7 | -60.1 |
| slow_cold | -57.9 | -77.3 | -62.5 |
| slow_hot | -48.2 | -59.8 | -58.6 |
| fast_hot | -56.7 | -70.7 | -60.0 |
| fast_cold | -73.5 | -63.9 | -62.6 |
| sf_cold | -78.7 | -63.6 | -61.5 |
| fs_hot | -51.4 | -64.8 | -60.6 |
| fast_cold_wcs | -68.4 | -61.5 | -61.5 |

The row is met at every corner and supply, the worst -58.6 dB at slow_hot, 3.6 V, so it has left the pending list. The least phase margin is 51.4 deg, at fast_hot, 3.6 V, 0.1 mA, and 73.6 deg at fast_cold_wcs, 3.6 V, 20 mA. The amplifier's gain is 70.1 dB at worst, the quiescent current 34.9 uA, the dropout 84.4 mV, the start-up inrush 25.5 mA at slow_cold, 20 mA and the power-up inrush 26.6 mA at fast_cold, 20 mA. The load-step undershoot is 26.9 mV at fs_hot, against 17.9 mV with the 3.76 pF capacitor in the first sign-off run of commit 4607dc5. The block is 163,574 um2, 7,234 um2 more than in attempt 5.

The loop-stage report holds the table of this run's extracted netlist. T at 10 kHz and 20 mA is 46.4 dB at slow_hot, 1.5 V (39.4 dB in attempt 5) and 48.0 dB at fs_hot. The amplifier's input ripple at 1.5 V is -61.0 dB at slow_hot, which misses the target of -62 dB by 1.0 dB, and -62.7 to -66.0 dB at the other corners. A test now holds a fresh extraction to that target at every corner, and slow_hot stands in `signoff/pending` as a tests: row.

## The zero

The sign-off's zero bench measured the zero at 0.1, 0.5 and 20 mA at every corner and both supplies, in kHz:

| Corner | 0.1 mA, 1.5 V | 0.1 mA, 3.6 V | 0.5 mA, 1.5 V | 0.5 mA, 3.6 V | 20 mA, 1.5 V | 20 mA, 3.6 V |
|---|---|---|---|---|---|---|
| typical | 38.6 | 40.1 | 53.9 | 56.2 | 94.2 | 99.0 |
| slow_cold | 31.8 | 33.5 | 44.4 | 46.8 | 76.7 | 84.7 |
| slow_hot | 34.7 | 35.5 | 48.5 | 50.0 | 90.3 | 95.3 |
| fast_hot | 42.3 | 43.1 | 59.4 | 61.0 | 111.6 | 114.4 |
| fast_cold | 43.9 | 46.1 | 60.1 | 62.8 | 99.1 | 103.2 |
| sf_cold | 50.0 | 52.7 | 68.9 | 72.2 | 113.6 | 124.8 |
| fs_hot | 28.2 | 28.8 | 39.9 | 41.1 | 76.5 | 78.5 |
| fast_cold_wcs | 38.3 | 40.4 | 53.0 | 55.3 | 83.7 | 86.6 |

Over the 200 times more load the zero moves by a factor of 2.1 to 2.7, about the 0.17 power of the load.

Once outside CI we ran the loop and zero benches at 0.2, 0.5 and 1 mA at 3.6 V on the extracted netlist of the same run, with a short script that is not committed:

| Corner | Load (mA) | Phase margin (deg) | Crossover (kHz) | Zero (kHz) |
|---|---|---|---|---|
| slow_cold | 0.2 | 62.5 | 365 | 38.4 |
| slow_cold | 0.5 | 64.2 | 514 | 46.8 |
| slow_cold | 1 | 67.2 | 612 | 54.5 |
| sf_cold | 0.2 | 59.5 | 310 | 60.0 |
| sf_cold | 0.5 | 61.2 | 440 | 72.2 |
| sf_cold | 1 | 64.1 | 531 | 82.9 |
| fast_cold_wcs | 0.2 | 62.0 | 286 | 46.3 |
| fast_cold_wcs | 0.5 | 64.4 | 408 | 55.3 |
| fast_cold_wcs | 1 | 67.6 | 500 | 62.5 |

## Mismatch

The row psrr_10k_mismatch reads -62.7 dB at worst over its 40 samples at typical in the run above, sample 4. Once outside CI, `signoff sim signoff/ldo.toml psrr --corner slow_hot,fs_hot --samples 40` on a fresh extraction of commit 6a3d0ff, on 26 December 2026, read:

| Corner | Nominal (dB) | Best of 40 samples (dB) | Worst of 40 samples (dB) | Sigma (dB) |
|---|---|---|---|---|
| slow_hot | -59.8 | -61.0 | -57.1, sample 25 | 0.96 |
| fs_hot | -64.8 | -66.2 | -61.1 | 1.21 |

Every sample meets -50 dB at both corners, the worst with 7.1 dB to spare.

## The pole model

The pole model now knows the supply cascodes and the split zero, and `tests/test_poles.py` holds it to a fresh extraction. On the extracted netlist of the run above, model against simulation:

| Point | Load (mA) | T at 10 kHz (dB) | Phase margin (deg) | Crossover (kHz) |
|---|---|---|---|---|
| slow_hot, 1.5 V | 0.1 | 28.3 / 28.7 | 58.7 / 61.0 | 87 / 87 |
| slow_hot, 1.5 V | 0.5 | 38.3 / 38.9 | 58.7 / 66.0 | 204 / 203 |
| slow_hot, 1.5 V | 20 | 48.2 / 46.4 | 70.2 / 77.0 | 437 / 364 |
| fast_cold, 3.6 V | 0.1 | 39.1 / 39.8 | 55.3 / 62.3 | 235 / 213 |
| fast_cold, 3.6 V | 0.5 | 46.7 / 48.5 | 56.1 / 63.7 | 427 / 441 |
| fast_cold, 3.6 V | 20 | 54.5 / 56.6 | 74.8 / 75.3 | 874 / 1,101 |

Every figure is within its tolerance of 3 dB, 10 deg and 30%. The model's margin reads 0.5 to 7.6 deg low at every point, the most at fast_cold, 3.6 V, 0.5 mA, and its crossover at 20 mA is 20% high at slow_hot and 21% low at fast_cold. The model puts every wiring capacitor to ground, also those between two of its own nodes, and without the wiring it read 74.5 deg against the simulated 74.8 deg at slow_hot, 1.5 V, 20 mA on the extraction of commit 4607dc5, so we take the wiring's treatment for the cause. It ignores the resistor and capacitor corners, which the sign-off's slow_hot and fast_cold take at wcs and bcs.

## What is left

PSRR is met with 8.6 dB to spare. The amplifier's input ripple at slow_hot, 1.5 V misses its target by 1.0 dB, which a listed test case holds, and there it now limits PSRR less than the pass stage does. The least margin, 51.4 deg at fast_hot, 0.1 mA, wants the no-load zero low, and the start-up wants it high, which the 28 kHz zero and the 6 pF capacitor balance with 26.6 mA of the 40 mA inrush limit used.
