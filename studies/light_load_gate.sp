light_load_gate: the pass device's VSG and VOUT at both ends of the line, at the least and the greatest load
Xdut vin 0 vout vout vref en ldo
Vin vin 0 {vdd}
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

* least load
dc Vin 1.5 3.6 0.1
let vsg = v(vin) - v(xdut.gate)
let last = length(vsg) - 1
let light_low = vsg[0]
let light_high = vsg[last]
let out_low = v(vout)[0]
let out_high = v(vout)[last]

* greatest load
alter @vset[dc] = 20m
dc Vin 1.5 3.6 0.1
let vsg = v(vin) - v(xdut.gate)
let last = length(vsg) - 1
let vsg_full_low = vsg[0]
let vsg_full_high = vsg[last]
let vsg_light_low = dc1.light_low
let vsg_light_high = dc1.light_high
let vout_light_low = dc1.out_low
let vout_light_high = dc1.out_high
print vsg_light_low vsg_light_high vout_light_low vout_light_high vsg_full_low vsg_full_high
.endc
.end
