load_step: VOUT for a load step from 0.1 to 20 mA with a 10 us edge
Xdut vin 0 vout vout vref en ldo
Vin vin 0 {vdd}
Vref vref 0 0.6
Ven en 0 1.2
Cout vout esr 100n
Resr esr 0 10m
Vset set 0 pwl(0 0.1m 5u 0.1m 15u 20m)
Vmeter vout load 0
Bload load 0 I = v(set) * min(1, max(v(load), 0) / 0.2)

* KLU solves the extracted netlist about five times faster than Sparse 1.3.
.options klu

.control
set num_threads=1
tran 20n 40u
let before = v(vout)[0]
let undershoot = before - vecmin(v(vout))
let quiescent = -i(Vin)[0] - i(Vmeter)[0]
let undershoot_mv = 1000 * undershoot
let settle_time = 100n * undershoot / 20m
let fom_ns = 1e9 * settle_time * quiescent / 20m
let iq_ua = 1e6 * quiescent
print undershoot_mv fom_ns iq_ua
.endc
.end
