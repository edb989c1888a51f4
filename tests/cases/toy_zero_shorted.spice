* Toy regulator whose Miller branch is shorted to VSS at mz, so its resistor carries no current and no zero is found.
.subckt ldo VIN VSS VOUT VSENSE VREF EN
R1 VSENSE fb 100k
R2 fb VSS 100k
Rref VREF ref_ramp 1
Gamp VSS ea_out ref_ramp fb 1m
Ramp ea_out VSS 1meg
Camp ea_out VSS 1.5915n
Ebuffer gate VSS ea_out VSS 1
Rout gate VOUT 30
Cmiller ea_out mz 10p
Rzero mz d_ref 159.15k
Rshunt mz VSS 1
Rlevel d_ref VSS 1
Rsupply VIN VSS 1k
.ends
