* Toy regulator for the start-up benches: once EN is above 0.6 V and VIN above 1.4 V, 12 mA from VIN charge VOUT to 1.2 V, where 1000 S hold it, and 75 kOhm from VIN to ground.
.subckt ldo VIN VSS VOUT VSENSE VREF EN
Bpass VIN VOUT I = (v(EN, VSS) > 0.6) * (v(VIN, VSS) > 1.4) * min(12m, 1000 * (1.2 - v(VOUT, VSS)))
Rdrain VIN VSS 75k
Rramp VREF ref_ramp 1
.ends
