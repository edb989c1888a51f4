# Regulator layout: the compact block

## The design

The first layout drew the pass device as one 631 um column of units and ran every net from a strip of columns at the far left along channels as long as the block. It was L-shaped, 251,014 um2, and its metal decided both weakest rows. The pass device's supply and output metal cost 4.3 dB of loop gain at 10 kHz, and 111 to 190 fF of wiring on the amplifier's high-impedance nodes cost about 22 deg of phase margin at fast_cold, 3.6 V, 20 mA.

The new layout is one rectangle. The pass device is a grid of four by four units on the left, with its VIN bar on the top edge and its VOUT bar on the bottom edge. Each unit reaches the TopMetal1 straps through a Metal4 serpentine on the VIN side and a Metal5 serpentine on the VOUT side, sized so that each side of the whole array has the design point's series resistance of 0.65 Ohm. That resistance is now a design value. The sizer records it, the pole model puts it in series with the pass device, and the layout draws it from the design point. The rest of the block stands in seven rows beside the array's gate edge, where neighbouring rows share a channel and the amplifier's high-impedance nodes keep a wider space to their neighbours. The input pair and the diode loads are common-centroid with tied dummies. The Layout section of the project's readme lists the rows.

## Runs

The first layout is the one at commit 7b3794e. Its sign-off figures come from the sign-off run in the checkout of 25 December 2026 that the status table of the project's readme reports at that commit. Its node wiring, its array drops and its phase margin at the new corner come from a new drawing of that commit on 25 December 2026, extracted with `signoff extract`, read with `urban-sizer parasitics`, and simulated with `signoff sim signoff/ldo.toml loop --corner fast_cold_wcs` after the corner was added to that copy's configuration.

The new layout's figures come from the sign-off run of commit 2ac3ea2 on 25 December 2026, in which the parasitics bench runs at every corner.

## Before and after

| Figure | First layout | Compact layout |
|---|---|---|
| Area (um2) | 251,014 | 125,344 |
| Aspect ratio, height over width | 1.59 (397 by 632 um), L-shaped | 1.15 (330 um wide, 380 um tall) |
| ldo.wiring_fF, all nets (fF) | 5,764 | 6,240 |
| d_ref (fF) | 140.3 | 101.3 |
| d_fb (fF) | 117.9 | 89.4 |
| mz, the Miller nulling node (fF) | 162.5 | 157.6 |
| ea_out (fF) | 190.5 | 135.0 |
| p5, the fold node (fF) | 110.8 | 57.2 |
| pb (fF) | 86.6 | 94.8 |
| s1 (fF) | 85.6 | 53.2 |
| nbl (fF) | 336.3 | 331.8 |
| fb (fF) | 84.7 | 59.6 |
| VIN side of the array at 20 mA, VIN 1.5 V | 12.58 mV, 0.629 Ohm | 14.02 mV, 0.701 Ohm |
| VOUT side of the array at 20 mA, VIN 1.5 V | 14.59 mV, 0.730 Ohm | 12.96 mV, 0.648 Ohm |
| PSRR at 10 kHz, slow_hot, 1.5 V, 20 mA (dB) | -29.2 | -28.9 |
| PSRR at 10 kHz, worst at 3.6 V (dB) | met at every corner | -51.3 at slow_hot |
| Phase margin at fast_cold, 3.6 V, 20 mA (deg) | 50.7 | 69.7 |
| Phase margin at fast_cold_wcs, 3.6 V, 20 mA (deg) | 43.4 | 64.9 |
| Least phase margin of the locked corners, any supply and load (deg) | 50.7 at fast_cold, 3.6 V, 20 mA | 55.0 at fast_hot, 1.5 V, 0.1 mA |
| Dropout, worst (mV) | 168.6 at slow_hot | 169.2 at slow_hot |
| Quiescent current, worst (uA) | 34.2 at fast_cold, 3.6 V | 34.1 at fast_cold, 3.6 V |
| VOUT error, worst (%) | 0.307 at fast_hot | 0.224 at fast_hot |

The loop-stages study splits the loop gain at 10 kHz and 20 mA on each sign-off netlist. The first layout's figures are those of the loop-stages report as committed at 7b3794e, and the compact layout's those of the same report regenerated on the netlist of the sign-off run at 2ac3ea2.

| Corner, VIN | Layout | T (dB) | Divider (dB) | Amplifier (dB) | Driver (dB) | Pass stage (dB) | Open-loop VOUT (dB) | Open-loop ea_out (dB) |
|---|---|---|---|---|---|---|---|---|
| slow_hot, 1.5 V | first | 30.5 | -6.2 | 25.6 | -6.4 | 17.2 | 1.2 | -29.7 |
| slow_hot, 1.5 V | compact | 30.0 | -6.1 | 25.7 | -6.7 | 17.1 | 1.1 | -30.8 |
| typical, 3.6 V | first | 47.5 | -6.4 | 27.3 | 0.3 | 26.1 | -8.7 | -39.7 |
| typical, 3.6 V | compact | 46.7 | -6.2 | 27.2 | -0.1 | 26.0 | -9.2 | -39.6 |

PSRR at 1.5 V stays within 2 dB of the first layout, and the phase margin at fast_cold, 3.6 V, 20 mA is above 60 deg with the array's resistance near the first layout's.

## What the redraw found

Three things came up between the first drawing of the compact block and the one above, and each changed the generator or the benches.

The early drawings put the enable inverter, whose output sits at VIN, beside the reference ramp, and 18 fF coupled VIN ripple onto ref_ramp. In the loop-stages study on the second drawing the open-loop VIN ripple at VOUT at typical, 3.6 V read -1.8 dB, against -8.7 dB on the first layout, and PSRR at 3.6 V missed at most corners (-44.1 dB at slow_hot). Taking only ref_ramp's extracted capacitors out of that netlist brought the ripple down to -16.3 dB. Taking out those of VIN, of the gate, of VOUT and VSENSE, of fb, of cs, of sa and sb, or of the amplifier's other nodes in three groups left it within 1.1 dB. The level shifter and inverter moved to the pair's row, ref_ramp became a quiet net, and the study then read -9.9 dB.

The third drawing left 118.6 Ohm of narrow ground metal between the VSS pin and the foot of the feedback divider, and the driver's current raised the divider's ground by a few millivolts. VOUT at typical, 3.6 V read 1.1959 V at 20 mA and 1.1992 V at 0.1 mA. With 2 um ground tracks and column the divider sits 35.3 Ohm from the pin, and the same operating points read 1.1993 and 1.2001 V.

Transient runs on the first drawing stalled in ngspice. The load_step bench ran out of its 30 minutes at four corners, and at typical 2 us of its transient took 590 s, where the first layout's netlist took 2.6 s. Magic's substrate mesh joins some pieces of VSS only through resistors of 1e10 to 1e15 Ohm, and `.options rshunt=1e12` in every bench brought the first 100 ns from 67 s down to 0.6 s. The NMOS dummies beside the loads first looked like the cause, because dropping them from that netlist made it fast too. A later drawing, however, stalled with every dummy dropped and ran fast with the shunt.

## Targets not reached

The node wiring target of 30 fF is missed on every node, and the row node_wiring stays open in signoff/pending. mz and ea_out carry the Miller capacitor's own plates. By a hand estimate from the kit's Metal5 area and fringe capacitance, the four 51.2 um bottom plates alone hold about 97 fF to the substrate, and the extraction puts about 35 fF between mz and ea_out. nbl carries the gate straps of the long-channel bleeder cells: one 3-finger part drawn alone in Magic extracts 51 fF from its gate to the substrate. d_ref and d_fb reach across the interleaved bleeders, whose drains lie 33 um apart in each part. The plan's Miller capacitor of a quarter of today's value shrinks the plates, and we expect bleeders folded into fewer, wider fingers to shorten d_ref and d_fb.

The area is 125,344 um2, about twice the 60,000 um2 expected. The block is as wide as its widest row, the two rows of resistors and the Miller capacitor's halves (214 and 229 um), while the rows of small devices end at 136 to 197 um. The channels between the rows take 43% of the block's height, and the strip of columns about 40 um of its width. The array itself is 57 um wide and shorter than the block. We expect that halving it needs a placement in two dimensions or capacitors stacked over the divider, and neither was tried.

The sizer still budgets 20 mV of wiring in the pass device's headroom, and the drawn array drops about 26 mV at 20 mA. The dropout row is met with margin, so the budget was left as it was.

The VOUT side of the first layout read 14.59 mV at 20 mA with the project's script, or 0.730 Ohm, close to the 0.70 Ohm of the lumped fit in the third review's section on where extraction costs loop gain.

## The 16,000 um pass device

Commit a7bd36f draws the pass device at 16,000 um, 16 units of 1,000 um in the same four by four array, adds the gate diode's hold cascode and its reference, and doubles the ramp capacitor. The block grew to 367.5 by 405.0 um, 148,864 um2 with an aspect ratio of 1.10. The serpentines kept the array's series resistance at the design value with the wider units, 0.622 Ohm on the VIN side and 0.603 Ohm on the VOUT side in that commit's sign-off run, and the amplifier's node wiring barely moved (nbl 332.5 fF).

In 50 um fingers the 16,000 um array made the extracted netlist 7,713 resistors long, 5,100 of them on VIN, VOUT and the gate, and each bench run took about twice as long as on the 8,000 um array. A 2-core CI run took 58 minutes. We drew the units in 100 um fingers instead, which brings the netlist to about 4,300 resistors and each run down by about 30%, and read the units' fixed resistance back again (6.0 Ohm on the VIN side and 6.8 Ohm on the VOUT side). With the new fixed resistance `signoff extract` read 0.661 and 0.650 Ohm, where the old one had given 0.678 and 0.739 Ohm. The plan's budget of 80,000 um2 for the block with this pass device is missed for the reasons above.
