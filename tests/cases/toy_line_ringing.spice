* Toy regulator for the line-step bench: VOUT follows 1.2 V through 1000 S from VIN, with a 24 mV sine of 100 kHz from 15 us on, which crosses 1.2 V at 65 us.
.subckt ldo VIN VSS VOUT VSENSE VREF EN
Btarget target VSS V = 1.2 + (time > 15u) * 24m * sin(2 * pi * 100k * (time - 15u))
Bpass VIN VOUT I = 1000 * (v(target, VSS) - v(VOUT, VSS))
Rramp VREF ref_ramp 1
.ends
