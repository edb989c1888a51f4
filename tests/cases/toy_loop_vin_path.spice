* Toy loop with known paths from VIN: the toy loop, 1 MOhm from VIN into ea_out, and a tenth of VIN added at the gate.
.subckt ldo VIN VSS VOUT VSENSE VREF EN
R1 VSENSE fb 100k
R2 fb VSS 100k
Rref VREF ref_ramp 1
Gamp VSS ea_out ref_ramp fb 1m
Ramp ea_out VSS 1meg
Camp ea_out VSS 1.5915n
Rsupply VIN ea_out 1meg
Ebuffer gate supply ea_out VSS 1
Esupply supply VSS VIN VSS 0.1
Rout gate VOUT 30
.ends
