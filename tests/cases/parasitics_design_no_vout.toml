# Design point that records the pass array's VIN side only.

[pass]
vin_side_ohm = 2.0
