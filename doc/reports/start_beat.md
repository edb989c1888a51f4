# The beat at the start of the ramp

## Design

The load-following zero of the sixth PSRR attempt shunts the Miller side of the nulling resistor with a thick-oxide NMOS whose gate follows a copy of the pass current. We now add a start hold beside it. While VOUT sits below about one NMOS threshold, a small detector holds the switch on, and once VOUT has risen past it the switch follows the pass current again.

| Device | Kind | W / L (um) | Drain | Gate | Source | Job |
|---|---|---|---|---|---|---|
| MZERO_START_SOURCE | sg13_hv_pmos | 0.5 / 2 | zs | pb | VIN | pulls zs up from a copy of the bias |
| MZERO_START_SENSE | sg13_hv_nmos | 1 / 2 | zs | VOUT | VSS | pulls zs down once VOUT is up |
| MZERO_START_RESET | sg13_hv_pmos | 0.5 / 0.45 | zs | en_hv | VIN | sets zs to VIN while the block is disabled |
| MZERO_START_INVERTER | sg13_hv_pmos | 0.5 / 1 | zb | zs | VIN | pulls zb to VIN while zs is low |
| MZERO_START_SINK | sg13_hv_nmos | 0.5 / 8 | zb | hn | VSS | pulls zb down from a copy of the hold bias |
| MZERO_START_PULL | sg13_hv_pmos | 0.5 / 1 | nz | zb | en_hv | pulls the switch's gate to en_hv while zb is low |

In regulation MZERO_START_SENSE is on, zb sits at VIN and the pull device is off, so the switch follows the pass current as before. The pull device's source is en_hv rather than VIN, so it carries no current while the block is disabled. The detector costs the quiescent current about 0.3 uA.

## What we saw

Three fresh sign-off runs of commit 4dd2563 spread the power-up inrush by 0.066 mA at fast_cold, 20 mA (26.56 to 26.63 mA). Written out at 1 ns steps, the VIN current of that point on the first run's extraction was not one smooth rise. It beat between about 0.2 and 27 mA with a period of about 290 ns from 4.4 to 8 us, while VOUT was still below 0.1 V, and the gate swung between 1.18 and 1.52 V with it. The sampled peak of such a beat lands wherever the run's time steps fall, so it does not repeat from one extraction to the next. At a 5 ns step the two extractions read 26.80 and 26.78 mA, against 26.56 and 26.63 mA at the bench's step.

The schematic beats as well. ea_out swung between 0.42 and 0.88 V at about 6 MHz at fast_cold, 3.6 V, 20 mA, with fb about 25 mV under ref_ramp, so it is the whole loop that beats, at the start of the ramp where the load is a resistor of 10 Ohm or less and VOUT is a few tens of mV. We counted the peaks of VIN current that stand more than 1 mA above their surroundings, on the schematic and on extractions, at every start-up and power-up point of the sign-off. All twelve points beat, for 4 to 9 us.

We tried the schematic with one change each, at fast_cold, 0.1 mA and slow_cold, 20 mA of the power-up bench. Without the hold cascode it still beat (18 and 17 bursts), and a Miller capacitor twice as large beat longer (53 and 22). With the switch's gate tied to VSS it beat at slow_cold (14), and with the gate tied to VIN it did not beat at all (2 and 2). So the switch's state decides it. Our reading, which we did not check with a loop-gain run in that state, is that with the switch off the zero sits near 28 kHz and leaves the loop at the start of the ramp too little phase, and that the switch cannot settle on by itself, because it follows the pass current that the beat turns on and off.

## Results

Burst counts, each a peak of VIN current more than 1 mA above its surroundings, at 20 mA and 0.1 mA. The schematic runs are of commit f391951 and of 6b229e9, the extractions are of the first 4dd2563 run and of the layout of d584a75.

| Bench | Point | Schematic before | Schematic after | Extraction before | Extraction after |
|---|---|---|---|---|---|
| powerup | fast_cold, 0.1 mA | 27 | 3 | 16 | 3 |
| powerup | fast_cold, 20 mA | 21 | 3 | 15 | 5 |
| powerup | slow_cold, 0.1 mA | 38 | 3 | 22 | 2 |
| powerup | slow_cold, 20 mA | 25 | 2 | 21 | 4 |
| powerup | slow_hot, 0.1 mA | 15 | 1 | 10 | 1 |
| powerup | slow_hot, 20 mA | 13 | 1 | 9 | 1 |
| startup | fast_cold, 0.1 mA | 21 | 2 | 14 | 1 |
| startup | fast_cold, 20 mA | 16 | 2 | 13 | 2 |
| startup | slow_cold, 0.1 mA | 35 | 2 | 22 | 2 |
| startup | slow_cold, 20 mA | 23 | 2 | 20 | 3 |
| startup | slow_hot, 0.1 mA | 13 | 1 | 9 | 1 |
| startup | slow_hot, 20 mA | 12 | 1 | 8 | 1 |

The bursts that remain are single events and not a beat. They are the first turn-on, the end of the VIN ramp and a step near 31 us that we take for the release of the hold. On the schematic the hold left the phase margin, the amplifier gain and PSRR at 10 kHz within 0.02 deg, 0.001 dB and 0.001 dB at every corner and supply at 0.1 and 20 mA, and raised the quiescent current by 0.27 to 0.34 uA, to 35.4 uA at most at fast_cold, 3.6 V. The PSRR of the 40 mismatch samples moved by up to 1.2 dB either way and its worst stayed at -65.1 dB, which we take to be the samples' draws changing with the list of devices.

A first detector, without the reset device and with a source a quarter as strong, stopped the beat on the schematic. After extraction at 3.6 V it took 5 us to charge zs from its source alone, and the start-up at fast_cold still beat for 3 us. The reset device sets zs before EN rises.

## Layout

We first drew the hold's PMOS devices in the bias row, after the start device. That shifted the ramp devices and their capacitor, and the amplifier input ripple of the loop-stages study at 1.5 V, 20 mA rose by 1.4 to 1.8 dB after extraction, above the -62 dB target of the cascoded supply at fast_hot and fs_hot. At the end of the bias row it rose as much. In the VIN row after the zero's sense device it came back within 0.4 dB of the layout before the hold, at the cost of a block 10,600 um2 larger.

| Amplifier input ripple, 1.5 V, 20 mA (dB) | fast_hot | fs_hot | slow_hot | typical |
|---|---|---|---|---|
| before the hold, extraction of commit 4dd2563 | -63.09 | -62.67 | -61.02 | -63.44 |
| hold in the bias row, after the start device | -61.30 | -60.90 | -59.55 | -62.00 |
| hold at the end of the bias row | -60.89 | -60.50 | -59.18 | -61.63 |
| hold in the VIN row, commit d584a75 | -62.80 | -62.33 | -60.76 | -63.13 |

## Tests

`tests/test_start_beat.py` runs the start-up and power-up benches on the schematic at fast_cold and slow_cold, 20 mA, writes out the VIN current and allows at most five bursts of more than 1 mA. The same test with the pull device's gate tied to VIN reads 16 bursts at fast_cold and must read more than five. The burst count is held to pulses of known height in the same file.

## What was not done

The beat was found on the sign-off's own benches, and no spec row reads it, so the sixth PSRR attempt's start-up and power-up rows passed with it. The extraction counts come from the benches' own 100 ns step. We did not run the start hold through mismatch samples, and we did not look for a beat on the line-step or load-step benches.
