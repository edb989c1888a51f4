# The loop at 10 kHz, stage by stage

We split the regulator's loop gain T at 10 kHz and 20 mA into its four stages, on the schematic and on the extracted block, to see where the PSRR at low line is lost. The study deck is `studies/loop_stages.sp`. `make loop-stages` runs it at every corner and both ends of the line and writes the table in the loop-stages report. These notes read the first layout's table, from the extracted netlist of the second sign-off run of 25 December 2026, which started every DC solve from the regulated point. The report now holds the compact layout's table, from the sign-off run at commit 2ac3ea2, and the regulator layout report compares the two.

## Low line at slow_hot

| Netlist | T (dB) | Divider (dB) | Amplifier (dB) | Driver (dB) | Pass stage (dB) | Sum (dB) | Open-loop VOUT (dB) |
|---|---|---|---|---|---|---|---|
| schematic | 34.8 | -6.0 | 25.7 | -4.1 | 19.3 | 34.8 | 0.75 |
| extracted | 30.5 | -6.2 | 25.6 | -6.4 | 17.2 | 30.3 | 1.2 |

The schematic row comes from `tests/test_loop_stages.py` in a run of 25 December 2026. The extraction costs 4.3 dB of T, all of it in the driver and the pass stage. The amplifier and the divider hardly move.

## What the first layout's table showed

- The open-loop ripple at VOUT is 0.0 to 3.5 dB at 1.5 V at every corner, so PSRR at 10 kHz is close to the negative of T. The sign-off's psrr_10k figure of -29.2 dB at slow_hot agrees with 1.2 dB less 30.5 dB. At 3.6 V the open-loop ripple is -7.1 to -9.3 dB.
- With the loop open, the gate follows VIN to within 0.1 to 0.7 dB at every corner, so the gate diode passes nearly all of the VIN ripple to the pass device.
- The amplifier's own VIN ripple at ea_out is -21.1 dB at fs_hot and 1.5 V, the highest of all corners. The other corners at 1.5 V lie between -27.6 and -38.4 dB.
- The four stages add up to T within 0.1 dB on the schematic and within 0.4 dB on the extracted block. After extraction ref_ramp carries part of the fb signal, and we take the amplifier's input as ref_ramp less fb, so the sum falls short of T.

## Checks

`tests/test_loop_stages.py` compares each stage with a hand calculation on a toy loop within 0.1 dB, and the open-loop ripple at VOUT, ea_out and the gate on a toy with known paths from VIN. On the schematic at slow_hot and 1.5 V it holds the sum of the stages to T within 0.5 dB. The study deck checks both copies' operating points as the benches do, and the report marks a run out of regulation instead of printing its figures. None of the 14 extracted runs was out of regulation.
