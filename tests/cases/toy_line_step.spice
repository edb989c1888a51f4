* Toy regulator for the line-step bench: VOUT follows 1.2 V plus a tenth of VIN through a 1 us high-pass, through 1000 S from VIN.
.subckt ldo VIN VSS VOUT VSENSE VREF EN
Cpass VIN pass 1n
Rpass pass VSS 1k
Btarget target VSS V = 1.2 + 0.1 * v(pass, VSS)
Bpass VIN VOUT I = 1000 * (v(target, VSS) - v(VOUT, VSS))
Rramp VREF ref_ramp 1
.ends
