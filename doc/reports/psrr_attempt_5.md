# PSRR attempt 5: a start device that lets go and a cascoded amplifier supply

This attempt takes the first two changes of the fourth design review. The bias start device no longer stays on, and the amplifier's tail and fold mirror are cascoded from VIN. The pass device (16,000 um at 0.45 um), the held gate diode, the 15 pF Miller capacitor and its 25 kHz zero are those of attempt 4.

## Design

The start device is an hv PMOS of 0.5 um by 2 um from VIN to s1, whose gate st is held by two devices. A copy of the bias current, twice the bias diode's, pulls st up to VIN, and a weak hv NMOS of 0.5 um by 40 um, on EN, pulls it down with about 0.2 uA. While the bias is off the copy carries nothing, st falls and the start device lifts s1, which starts the bias. Once the bias runs the copy wins, st sits within 15 mV of VIN at every corner and supply on the schematic, and the start device is off. A PMOS on en_hv holds st at VIN while EN is low. The old start device, an NMOS from pb to s1 with its gate on EN, conducted at 1.5 V, where pb sits about 0.4 V below s1, and carried the VIN ripple into the bias.

The tail has an hv PMOS cascode at four times its W/L, and the fold mirror is a low-voltage cascode mirror whose two cascodes are at eight times its devices' W/L. All three cascode gates sit on pc, which a diode-connected hv PMOS of 0.5 um by 2 um holds a little more than one VSG below VIN, fed by a copy of the hold's NMOS bias (0.8 uA). The planned quiescent current rises by 1.0 uA to 38.2 uA.

| Device | Type | W / L (um) | Terminals (d, g, s) |
|---|---|---|---|
| MSTART | hv PMOS | 0.5 / 2 | s1, st, VIN |
| MSTART_SENSE | hv PMOS | 3.95 / 2 | st, pb, VIN |
| MSTART_SINK | hv NMOS | 0.5 / 40 | st, EN, VSS |
| MSTART_OFF | hv PMOS | 0.5 / 0.45 | st, en_hv, VIN |
| MTAIL_CASCODE | hv PMOS | 19.8 / 1, 5 fingers | cs, pc, cst |
| MFOLD_MIRROR_CASCODE | hv PMOS | 29.76 / 1, 2 fingers | p5, pc, p5t |
| MSOURCE_CASCODE | hv PMOS | 29.76 / 1, 2 fingers | ea_out, pc, eat |
| MCASCODE_BIAS | hv PMOS | 0.5 / 2 | pc, pc, VIN |
| MCASCODE_SINK | hv NMOS | 2 / 4 | pc, hn, VSS |

## Trials on the schematic

We ran the loop-stage deck and the benches on copies of the schematic netlist of commit 7637d31, edited by a short script that is not committed, on 25 December 2026. The input-referred amplifier ripple is the open-loop ea_out ripple less the amplifier's gain at 10 kHz, at 20 mA.

| Variant | Input ripple at 1.5 V, fs_hot (dB) | Worst at 1.5 V (dB) | What else |
|---|---|---|---|
| start device on EN, as in attempt 4 | -49.4 | -49.4, fs_hot | |
| the same at 0.5 um by 20 um | -65.0 | -65.0, fs_hot | the loop-stage deck's solve failed at slow_cold |
| the sensed start with a 0.5 um by 2 um copy and a 0.5 um by 20 um sink | -55.6 | -55.6, slow_hot | the sink beat the copy and held the start device on |
| the sensed start as built | -65.6 | -65.6, fs_hot | |
| and cascodes on the tail, replica tail, bias source and ramp tail | -66.5 | -66.4, fast_hot | the loop-stage deck's solve failed at slow_cold |
| and the fold mirror cascoded too | -71.6 | -71.6, fs_hot | the restart bench read 100% at slow_cold, and psrr there needed the transient step |
| without the bias source's cascode | -71.4 | -71.4, fs_hot | every solve converged at once; psrr -49.4 dB at slow_hot and -51.0 dB at fs_hot |
| the tail and fold mirror only, as built | -74.0 | -72.8, fast_hot | psrr -50.0 dB at slow_hot and -51.5 dB at fs_hot |

With the sensed start device the start-up and power-up benches settled at every corner, both supplies and both loads (64 runs, the longest 85.6 us at fs_hot, 1.5 V, 20 mA), and the restart bench read at most 0.14% in 32 runs. With the cascodes too, at commit 01c75b9, the same 96 runs settled or read within 0.14%, the longest start 85.5 us. Without the start device the start-up failed at slow_cold and slow_hot, so the fault start_device_removed still has something to catch. The cascodes left the schematic's dropout (46.6 mV at slow_hot) and least phase margin (50.3 against 50.6 deg, fast_hot, 3.6 V, 0.1 mA) about where they were, and added 0.27 uA to the quiescent current.

## Sign-off runs

Two `.ci/run` runs on clean clones on 25 December 2026, of commit 8dc6d2e with the start device alone and of commit 01c75b9 with the cascodes too, extracted the block and ran every bench. Both ended SIGNOFF OPEN with all six faults caught. PSRR at 10 kHz, 1.5 V and 20 mA:

| Corner | Attempt 4, commit a7bd36f (dB) | Start device, commit 8dc6d2e (dB) | And cascodes, commit 01c75b9 (dB) |
|---|---|---|---|
| typical | -48.9 | -65.9 | -67.0 |
| slow_cold | -49.0 | -57.1 | -57.9 |
| slow_hot | -41.7 | -48.5 | -48.2 |
| fast_hot | -44.4 | -57.5 | -56.7 |
| fast_cold | -53.7 | -67.9 | -73.5 |
| sf_cold | -54.2 | -69.4 | -78.7 |
| fs_hot | -38.3 | -51.5 | -51.4 |
| fast_cold_wcs | | -65.4 | -68.4 |

The loop-stage report holds the table of commit 01c75b9's extracted netlist. At 1.5 V the amplifier's input ripple is -60.8 dB at slow_hot and -63.1 to -66.0 dB at the other corners, against a target of -62 dB, and at 3.6 V it is -62.6 dB at worst. T at 10 kHz is 39.4 dB at slow_hot and 41.1 dB at fs_hot. In the sign-off run of commit 01c75b9 the least phase margin is 51.3 deg, at fast_hot, 3.6 V, 0.1 mA, and at fast_cold_wcs, 3.6 V, 20 mA it fell from 59.4 to 53.8 deg with the cascodes. The quiescent current is 34.6 uA at worst, the start-up overshoot 1.19% at slow_cold, 0.1 mA (1.00% at commit 4f2f6ac), and the dropout 84.1 mV at slow_hot. The dropout was 68.6 mV before the start device and 84.0 mV with it, which we have not looked into.

`studies/supply_headroom.sp` on the schematic netlist of commit 01c75b9 swept VIN down from 1.5 V at 20 mA. The load diodes keep their share of the branch down to the dropout point of the sweep:

| Corner | Tail at 1.5 V (uA) | Diode share at 1.5 V | Dropout point (V) | Tail there (uA) | Diode share there |
|---|---|---|---|---|---|
| slow_cold | 3.01 | 9.8% | 1.23 | 2.87 | 7.0% |
| fs_hot | 3.62 | 14.4% | 1.23 | 3.55 | 13.6% |

## Mismatch

The project's row psrr_10k_mismatch holds PSRR at 10 kHz, 1.5 V and 20 mA over 40 mismatch samples at the typical corner. We ran it with `signoff sim signoff/ldo.toml psrr` on a fresh extraction of commit 32a96af, at typical and, with `--corner slow_hot,fs_hot --samples 40`, at the two hot corners, on 25 December 2026.

| Corner | Nominal (dB) | Best of 40 samples (dB) | Worst of 40 samples (dB) | Sigma (dB) |
|---|---|---|---|---|
| typical | -67.0 | -78.2 | -62.0, sample 8 | 3.84 |
| slow_hot | -48.2 | -49.8 | -47.0, sample 37 | 0.70 |
| fs_hot | -51.4 | -53.2 | -50.2 | 0.79 |

At typical every sample meets -50 dB with 12 dB to spare. At slow_hot every sample misses, as the nominal block does, and at fs_hot every sample meets the limit, the worst with 0.2 dB to spare.

## The load-following zero, a first trial

We also tried a first cut of the smaller Miller capacitor with a load-following zero on the schematic, not committed: 3.76 pF, the nulling resistor split into 364 and 697 kOhm, the lower part shunted by a 1 um by 4 um lv NMOS whose gate stands on a 0.5 um by 9 um lv NMOS diode fed by a 0.6 um copy of the pass device, on a replica of the d_ref level. At 1.5 V the phase margin was 47.0 to 78.0 deg over every corner and the five loads, the least at fast_hot, 0.1 mA. At 3.6 V, 10 of the 45 loop runs needed a fallback, 4 of them failing every step, and ngspice aborted 3 more, with a node of the bias resistor's chain named singular. The regulated state exists where the solves failed: a 200 us transient from ngspice's transient operating point at typical, 3.6 V, 2 mA held VOUT at 1.20004 V from 150 to 200 us. So the zero network needs a DC solve that converges, and more work, before it is drawn.

## Reading

The start device was most of the amplifier's VIN ripple. Without it PSRR at 1.5 V improved by 6.8 to 17.0 dB after extraction against attempt 4, and only slow_hot now misses, by 1.8 dB. The cascodes lowered the input ripple by 7 to 15 dB on the schematic, but PSRR after extraction gained little from them, and slow_hot lost 0.3 dB. There the loop gain at 10 kHz sets what is left: the open-loop VOUT ripple is -8.8 dB and T is 39.4 dB. The row psrr_10k stays open in `signoff/pending` with -48.2 dB at slow_hot. The load-following zero, which the fourth review expects to add about 11 dB of T, is the next step.
