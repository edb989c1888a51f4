# Gate resistor current at light load

## The design

A resistor from the pass gate to VIN holds the light-load gate pole up. It carries the pass device's VSG, so at 0.1 mA its current is the largest part of the quiescent current. The plan's section on the pass device and gate driver puts it at 7 to 15 uA for 20 to 40 kOhm. The design point of commit 9e2fa8d has 32.8 kOhm (30.5 uS).

## Measured

We ran an operating point of the schematic netlist of commit 9e2fa8d at 1.5 V, 0.1 mA and EN at 1.2 V, and read the gate and the driver's source. The resistor's current is VIN less the gate over the resistor at the corner's rppd, and the driver's current is the source voltage over the 450 Ohm source resistor at the same corner.

| Corner | VSG (V) | Gate resistor (uA) | Driver (uA) |
|---|---|---|---|
| typical | 0.478 | 14.6 | 16.2 |
| slow_cold (rppd at wcs) | 0.635 | 17.6 | 19.4 |
| fast_hot (rppd at bcs) | 0.250 | 8.5 | 9.5 |
| fs, -40 C, rppd at bcs | 0.604 | 20.5 | 22.8 |

The plan's range holds for a VSG near the 0.27 V it gives at ff and 125 C, but the slow PMOS at cold needs 0.60 to 0.64 V, and with rppd at its low corner the resistor then carries 20.5 uA, a third more than the plan's upper end. At the crossing of fs transistors at -40 C with rppd and cap_cmim at bcs, the extracted block with 30.3 kOhm drew 40.88 uA against the quiescent current's 40 uA limit. The resistor went to 32.8 kOhm, and the sign-off run of commit d2dcccb read 39.1 uA there and a phase margin of at least 52.2 deg, at fast_hot, 3.6 V and 0.1 mA.
