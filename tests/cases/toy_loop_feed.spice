* Toy loop with a path from VOUT into ea_out: the toy loop and 0.5 uS from VOUT, so R g = 0.5 beside A0 = 1000.
.subckt ldo VIN VSS VOUT VSENSE VREF EN
R1 VSENSE fb 100k
R2 fb VSS 100k
Rref VREF ref_ramp 1
Gamp VSS ea_out ref_ramp fb 1m
Gfeed VSS ea_out VOUT VSS 0.5u
Ramp ea_out VSS 1meg
Camp ea_out VSS 1.5915n
Ebuffer gate VSS ea_out VSS 1
Rout gate VOUT 30
.ends
