psrr: VOUT ripple over VIN ripple
Xdut vin 0 vout vout vref en ldo
Vin vin 0 dc {vdd} ac 1
Vref vref 0 0.6
Ven en 0 1.2
Cout vout esr 100n
Resr esr 0 10m
Bload vout 0 I = {iload} * min(1, max(v(vout), 0) / 0.2)

* KLU solves the extracted netlist about five times faster than Sparse 1.3.
.options klu

.control
set num_threads=1
ac dec 20 1k 1meg
let ripple_db = vdb(vout)
* 20 points a decade from 1 kHz: 10 kHz is point 20 and 100 kHz point 40.
let psrr_10k_db = ripple_db[20]
let psrr_100k_db = ripple_db[40]
print psrr_10k_db psrr_100k_db
.endc
.end
