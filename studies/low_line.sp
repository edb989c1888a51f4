low_line: VIN from 1.2 to 1.5 V at the least and the greatest load
Xdut vin 0 vout vout vref en ldo
Vin vin 0 1.2
Vref vref 0 0.6
Ven en 0 {dvdd}
Cout vout esr 100n
Resr esr 0 10m
Vset set 0 0.1m
Bload vout 0 I = v(set) * min(1, max(v(vout), 0) / 0.2)

* KLU solves the extracted netlist about five times faster than Sparse 1.3.
.options klu

.control
set num_threads=1
dc Vin 1.2 1.5 0.01
let light = vecmax(v(vout))
alter @vset[dc] = 20m
dc Vin 1.2 1.5 0.01
let vout_max_full = vecmax(v(vout))
let vout_max_light = dc1.light
print vout_max_light vout_max_full
.endc
.end
