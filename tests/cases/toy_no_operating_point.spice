* Toy regulator with no DC operating point: 5 mA into VOUT, which the folding loads cannot sink, and the loop's nets driven by ideal sources.
.subckt ldo VIN VSS VOUT VSENSE VREF EN
Ipass VIN VOUT 5m
Rramp VREF ref_ramp 1
Edivider fb VSS VSENSE VSS 0.5
Eamp ea_out VSS ref_ramp fb 1000
Ebuffer gate VSS ea_out VSS 1
.ends
