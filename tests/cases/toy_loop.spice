* Toy regulator with a known loop: divider 1/2, amplifier A0 = 1000 with a pole at 100 Hz, a unity buffer and 30 Ohm out.
.subckt ldo VIN VSS VOUT VSENSE VREF EN
R1 VSENSE fb 100k
R2 fb VSS 100k
Rref VREF ref_ramp 1
Gamp VSS ea_out ref_ramp fb 1m
Ramp ea_out VSS 1meg
Camp ea_out VSS 1.5915n
Ebuffer gate VSS ea_out VSS 1
Rout gate VOUT 30
.ends
