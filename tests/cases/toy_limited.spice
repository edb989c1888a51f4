* Toy regulator for the short-circuit study: VOUT follows 1.2 V through 1000 S up to 30 mA, the gate sits 1 V under 3.6 V, and 0.1 mA flows from VIN at 3.6 V.
.subckt ldo VIN VSS VOUT VSENSE VREF EN
Bpass VIN VOUT I = min(30m, 1000 * (1.2 - v(VOUT, VSS)))
Vgate gate VSS 2.6
Rdrain VIN VSS 36k
.ends
