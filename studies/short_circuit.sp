short_circuit: output current with VOUT held at 0 V
Xdut vin 0 vout vout vref en ldo
Vin vin 0 {vdd}
Vref vref 0 0.6
Ven en 0 {dvdd}
Vshort vout 0 0

* KLU solves the extracted netlist about five times faster than Sparse 1.3.
.options klu

.control
set num_threads=1
op
let short_ma = 1000 * i(Vshort)
let vin_ma = -1000 * i(Vin)
let vsg = v(vin) - v(xdut.gate)
print short_ma vin_ma vsg
.endc
.end
