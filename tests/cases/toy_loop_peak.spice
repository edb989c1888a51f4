* Toy loop with a second crossing: divider 1/2, A0 = 1000 with a pole at 100 Hz, and a tank of Q 6 that peaks 36 dB at 1 MHz.
.subckt ldo VIN VSS VOUT VSENSE VREF EN
R1 VSENSE fb 100k
R2 fb VSS 100k
Rref VREF ref_ramp 1
Gamp VSS ea_out ref_ramp fb 1m
Ramp ea_out VSS 1meg
Camp ea_out VSS 1.5915n
Gshape VSS gate ea_out VSS 0.1
Rbase gate tank 10
Rtank tank VSS 630
Ltank tank VSS 16.711u
Ctank tank VSS 1.5158n
Ebuffer drive VSS gate VSS 1
Rout drive VOUT 0.01
.ends
