* Toy regulator with two DC states: a bias node s that holds itself at 0 or 1 V, VOUT at 1.2 V + 1 mV/V of VIN above 3.3 V with s at 1 V and 0.47 V with s at 0, and a capacitor from VIN that kicks s to 1 V when the supply steps up from 0.
.subckt ldo VIN VSS VOUT VSENSE VREF EN
Bbias VSS s I = 1u / (1 + exp(-(v(s, VSS) - 0.5) / 0.05))
Rbias s VSS 1meg
Ckick VIN s 1p
Bpass VIN VOUT I = 1e4 * (0.47 + 0.73 / (1 + exp(-(v(s, VSS) - 0.5) / 0.05)) + 1m * (v(VIN, VSS) - 3.3) - v(VOUT, VSS))
Rramp VREF ref_ramp 1
.ends
