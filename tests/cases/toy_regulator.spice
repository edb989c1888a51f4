* Toy regulator for the DC benches: VOUT follows min(1.2, VIN - 0.1) through 1000 S from VIN, 20 uA at 1.5 V from VIN, and ref_ramp at VREF.
.subckt ldo VIN VSS VOUT VSENSE VREF EN
Bpass VIN VOUT I = 1000 * (min(1.2, v(VIN, VSS) - 0.1) - v(VOUT, VSS))
Rdrain VIN VSS 75k
Rramp VREF ref_ramp 1
.ends
