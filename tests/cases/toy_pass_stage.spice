* Toy pass stage: ea_out = 1000 (ref_ramp - fb) through 1 MOhm, 10 mS from ea_out to the output current,
* 1 mS of output conductance, and the gate diode's drain 20 mV above VOUT.
.subckt ldo_core VIN VSS VOUT FB VREF EN REF_RAMP EA_OUT GATE MZ D_REF
Eramp REF_RAMP VSS VREF VSS 1
Eamp amp VSS REF_RAMP FB 1000
Ramp amp EA_OUT 1meg
Gpass VIN VOUT EA_OUT VSS 10m
Rout VOUT VSS 1k
Vdd dd drain 20m
Edd drain VSS VOUT VSS 1
Rgate GATE VSS 1meg
.ends
.subckt ldo_divider VSENSE FB VSS
Rtop VSENSE FB 240k
Rbottom FB VSS 240k
.ends
