* Toy loop with an early crossing: divider 1/2, A0 = 1000 with a pole at 100 Hz, and a broad notch at 5 kHz.
.subckt ldo VIN VSS VOUT VSENSE VREF EN
R1 VSENSE fb 100k
R2 fb VSS 100k
Rref VREF ref_ramp 1
Gamp VSS ea_out ref_ramp fb 1m
Ramp ea_out VSS 1meg
Camp ea_out VSS 1.5915n
Gshape VSS gate ea_out VSS 31.4m
Rbase gate VSS 31.4
Rnotch gate n1 2
Lnotch n1 n2 1m
Cnotch n2 VSS 1.0132u
Ebuffer drive VSS gate VSS 1
Rout drive VOUT 0.01
.ends
