* Toy regulator without the mz net.
.subckt ldo VIN VSS VOUT VSENSE VREF EN
R1 VSENSE fb 100k
R2 fb VSS 100k
Rref VREF ref_ramp 1
Gamp VSS ea_out ref_ramp fb 1m
Ramp ea_out VSS 1meg
Camp ea_out VSS 1.5915n
Ebuffer gate VSS ea_out VSS 1
Rout gate VOUT 30
Cmiller ea_out mx 10p
Rzero mx d_ref 159.15k
Rlevel d_ref VSS 1
Rsupply VIN VSS 1k
.ends
