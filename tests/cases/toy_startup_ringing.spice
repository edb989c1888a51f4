* Toy regulator for the start-up benches: once EN is above 0.6 V and VIN above 1.4 V, VOUT follows through 1000 S a 1.2 V step through a series RLC of 100 mH, 1 nF and 15.925 kOhm, damped 0.796 to overshoot 1.6%.
.subckt ldo VIN VSS VOUT VSENSE VREF EN
Bstep step VSS V = 1.2 * (v(EN, VSS) > 0.6) * (v(VIN, VSS) > 1.4)
Rdamp step coil 15.925k
Lring coil target 100m
Cring target VSS 1n
Bpass VIN VOUT I = 1000 * (v(target, VSS) - v(VOUT, VSS))
Rramp VREF ref_ramp 1
.ends
