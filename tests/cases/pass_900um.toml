# The pass device at 900 um, far under the width that 200 mV of dropout needs at slow_hot.
[pass]
units = 4
w_um = 225.0
ng = 25
w_total_um = 900.0
