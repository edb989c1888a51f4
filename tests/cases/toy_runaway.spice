* Toy regulator with no DC solution even through the benches' 1 TOhm shunts: 5 mA plus 1 nA/V2 of VOUT squared into VOUT, and the loop's nets driven by ideal sources.
.subckt ldo VIN VSS VOUT VSENSE VREF EN
Bpass VIN VOUT I = 5m + 1n * v(VOUT, VSS) * v(VOUT, VSS)
Rramp VREF ref_ramp 1
Edivider fb VSS VSENSE VSS 0.5
Eamp ea_out VSS ref_ramp fb 1000
Ebuffer gate VSS ea_out VSS 1
.ends
