* Toy regulator for the psrr bench: VOUT carries 1% of the VIN ripple through a pole at 10 kHz.
.subckt ldo VIN VSS VOUT VSENSE VREF EN
Rfilter VIN ripple 1k
Cfilter ripple VSS 15.915n
Vlevel level VSS {1.2 - 0.01 * vdd}
Eout VOUT level ripple VSS 0.01
Rramp VREF ref_ramp 1
.ends
