# Design point of the toy pass array in parasitics_toy_pass.spice: 1 Ohm plus half of 2 Ohm from VIN, half of 1 Ohm to VOUT.

[pass]
vin_side_ohm = 2.0
vout_side_ohm = 0.5
