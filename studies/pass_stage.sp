pass_stage: output conductance of the pass stage with the driver held, from a forced-VOUT DC sweep
Xcore vin 0 vcore fb vref en ref_ramp ea_out gate mz d_ref ldo_core
Xdivider vout fb 0 ldo_divider
Vmeasure vcore vout 0
Vin vin 0 {vdd}
Vref vref 0 0.6
Ven en 0 {dvdd}
Cout vout esr 100n
Resr esr 0 10m
Bload vout 0 I = {iload} * min(1, max(v(vout), 0) / 0.2)

* Both forcing sources start open and close after the regulated solve, through 1 mOhm.
Vhold hold 0 0
Rhold ea_out hold 1e12
Vforce force 0 1.2
Rforce vout force 1e12

* KLU solves the extracted netlist about five times faster than Sparse 1.3.
.options klu
.options rshunt=1e12
.include ../benches/operating_point.inc
.nodeset v(vout)=1.2 v(ref_ramp)=0.6

.control
set num_threads=1

* the regulated point, with ea_out where the loop put it
op
let ea_held = v(ea_out)
let op_fault = regulation_fault(v(vout), 1.2, v(ref_ramp), 0.6, v(esr) / 10m)

* ea_out held, VOUT forced from 1.15 to 1.25 V
alter vhold dc = op1.ea_held
alter rhold = 1m
alter rforce = 1m
dc vforce 1.15 1.25 0.005
let current = i(vmeasure)
let points = length(current)
let middle = (points - 1) / 2
let g_out_ms = -1000 * (current[middle + 1] - current[middle - 1]) / 0.01
let g_least_ms = 1e6
let index = 1
while index < points
  let slope = -1000 * (current[index] - current[index - 1]) / 0.005
  if slope lt g_least_ms
    let g_least_ms = slope
  end
  let index = index + 1
end
let offset_mv = 1000 * (v(xcore.dd)[middle] - v(vout)[middle])
let pass_ma = 1000 * current[middle]
let op_fault = op1.op_fault

* Out of regulation, the conductance reads as the least there is.
if op_fault
  let g_out_ms = -1e6
  let g_least_ms = -1e6
end
print g_out_ms g_least_ms offset_mv pass_ma op_fault
.endc
.end
