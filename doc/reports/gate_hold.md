# The held gate diode

At VIN = 1.5 V and 20 mA the pass device has 300 mV across it and sits near triode, so a gate diode with its drain on the gate no longer mirrors it, and VIN ripple reaches VOUT through the pass device's output conductance. We hold the diode's drain near VOUT with a PMOS cascode between the diode and the gate. The diode then sees about the pass device's own VSD, the mirror ratio holds down to dropout, and most of the pass device's output conductance is cancelled. This note records how the hold was chosen. The pass-stage report gives the chosen circuit's conductance at every corner and over mismatch.

## Circuit

| Device | Size | Role |
|---|---|---|
| MGATE_DIODE | 60 um / 0.45 um, hv PMOS | gate diode, 1/267 of the 16,000 um pass device, drain on the node dd |
| MHOLD | 222 um / 1 um in 8 fingers, hv PMOS | cascode from dd to the gate, gate on vc |
| MHOLD_REFERENCE | 2.66 um / 1 um, hv PMOS | diode from VOUT to vc, so vc sits one VSG below VOUT |
| MHOLD_SINK, MHOLD_DIODE, MHOLD_BIAS | 4 and 2 um / 4 um hv NMOS, 1.98 um / 2 um hv PMOS | 1.6 uA for the reference, mirrored from the bias |
| MHOLD_LEAK | 0.5 um / 50 um, hv NMOS, gate on VIN | under 0.1 uA from dd to the gate, a DC path for dd while the cascode is off |

dd sits at vc plus the cascode's VSG, so it follows VOUT. The reference runs at 1.78 times the cascode's full-load current density, which puts dd 14 to 43 mV below VOUT at 1.5 V and 20 mA over the corners, a little short of the null where the diode's VSD equals the pass device's intrinsic VSD. Past that null the pass stage's output conductance turns negative and the loop has a right-half-plane pole, so we stay short of it.

The leak device is there for the DC solve. Without it two runs of a 2-core CI of commit e563004, the quiescent bench at slow_cold and the restart bench at fast_cold, both at 3.6 V, fell back to ngspice's transient operating point, and the same decks converged with any DC path from dd to the gate, even 1 GOhm. Magic names the extracted nodes differently on every run, so the solve's path differed between runs of the same layout.

Where the gate sits above dd, at every corner at 3.6 V and in a short circuit, the cascode conducts from the gate to dd and the diode is a plain diode. vc then stays one reference VSG below VOUT, which is a defined state, and the line-step bench shows the loop recovering when VIN falls from 3.6 to 1.5 V. Every device of the hold is thick-oxide.

## Why a level shift and not an offset amplifier

The plan asked for a small offset amplifier, because a VSG-matched level shift spreads with the corners. We built a common-gate amplifier first: an hv PMOS diode from dd and an hv PMOS from VOUT share a gate, and the second one's drain drives vc against a current sink. These runs used working copies of the schematic netlist of commit 00daf61 with the pass device widened to 16,000 um and 0.65 Ohm added on each side of it, on 25 December 2026, and were not committed.

- With the amplifier's wells on VIN, its devices needed up to 1.09 V of VSG at slow_cold, and the sinks fell into triode. The pass stage's output conductance then read -0.22 mS at 1.8 V and 2 mA.
- With each well tied to its own source, the conductance stayed positive everywhere. But in the loop bench over seven corners, VIN of 1.5, 2.4 and 3.6 V and four loads, the DC solve failed twice in 96 runs and ngspice fell back to its transient operating point, which the operating-point check rejects. Nodesets on the amplifier's nodes did not cure it, and an ideal amplifier in its place had no failure.
- The reference level shift had no failure in the same 96 runs, on the schematic and on the extracted block.

The level shift's spread over the corners turned out small enough, because at 20 mA the cascode carries the same 75 uA at every corner and the reference its fixed 1.6 uA. A reference in L = 0.45 um at the cascode's density put dd 143 mV above VOUT at typical, since its 0.42 um width moves its threshold. At L = 1 um the reference is 2.66 um wide, and its mismatch alone gives about 2.8 mV of sigma.

| Reference width at L = 1 um | Conductance at 1.5 V, 20 mA over the corners (mS) | PSRR 10 kHz at slow_hot (dB) | PSRR 10 kHz at fs_hot (dB) |
|---|---|---|---|
| 2.67 um (density 1.78) | 0.63 to 2.31 | -43.1 | -39.6 |
| 2.2 um (density 2.2) | 0.93 to 2.81 | -41.7 | -39.0 |

PSRR here is on the same working copies. We took 2.66 um. Over 40 mismatch samples at slow_cold and sf_cold its conductance stays above 0.30 mS, and each millivolt nearer the null buys PSRR only at slow_hot, where the null is furthest.

## Result

PSRR attempt report 4 gives the figures of the sign-off run of commit a7bd36f after extraction. At slow_hot, 1.5 V, 20 mA the loop gain at 10 kHz rose from 30.0 to 39.7 dB, mostly because the pass stage's output resistance rose, and PSRR from -28.9 to -41.7 dB. The open-loop ripple at VOUT at 1.5 V moved only from -0.2 to +2.8 dB before to +2.9 to -6.1 dB, against +1.1 to -10.5 dB on a working copy of the schematic netlist of commit a7bd36f with 0.65 Ohm added on each side of the pass device. What is left of it comes mostly through the amplifier: ea_out carries -23.5 to -38.9 dB of the VIN ripple with the loop open, and the driver and pass stage add 20 to 27 dB to that. fs_hot, where ea_out carries the most, reads +2.9 dB.
