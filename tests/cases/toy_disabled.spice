* Toy regulator for the disabled-state bench: with EN above 0.6 V it holds VOUT at 1.2 V through 1000 S from VIN, 1 MOhm from VIN to VOUT leaks past it, and 75 kOhm run from VIN to ground.
.subckt ldo VIN VSS VOUT VSENSE VREF EN
Bpass VIN VOUT I = (v(EN, VSS) > 0.6) * 1000 * (1.2 - v(VOUT, VSS))
Rleak VIN VOUT 1meg
Rdrain VIN VSS 75k
Rramp VREF ref_ramp 1
.ends
