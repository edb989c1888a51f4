line_step: VOUT while VIN falls from the supply to 1.5 V in 10 us
Xdut vin 0 vout vout vref en ldo
Vin vin 0 pwl(0 {vdd} 5u {vdd} 15u 1.5)
Vref vref 0 0.6
Ven en 0 {dvdd}
Cout vout esr 100n
Resr esr 0 10m
Bload vout 0 I = {iload} * min(1, max(v(vout), 0) / 0.2)

* KLU solves the extracted netlist about five times faster than Sparse 1.3.
.options klu
* A tighter reltol than 1e-3 for the first solve. solve_begin.inc holds the fallbacks.
.options reltol=1e-4
* Magic's substrate mesh joins some pieces of a net only through teraohms, on which the
* transient Newton solve stalled. 1 TOhm from every node to ground adds 4 nA to IQ at typical.
.options rshunt=1e12
* 1 fF from every node to ground and Gear integration: nodes of the extracted metal mesh have no
* capacitance of their own, and start-up runs at fast_cold stopped on a time step too small there on
* some extractions of the block.
.options cshunt=1e-15 method=gear
.include operating_point.inc

* Start the DC solve from the regulated point; the check still refuses a transient fallback.
.nodeset v(vout)=1.2 v(xdut.ref_ramp)=0.6

.control
set num_threads=1
.endc

* operating point at the start
.include solve_begin.inc
.control
  tran 100n 65u
  let solve_fault = regulation_fault(v(vout)[0], 1.2, v(xdut.ref_ramp)[0], 0.6, v(esr)[0] / 10m)
  let solve_unconverged = vecmax(abs(v(esr)[0] / 10m)) gt 1u
.endc
.include solve_end.inc

.control
let error_v = abs(v(vout) - 1.2)
let last = length(error_v) - 1

* The run ends 50 us after the edge, and the error is the largest of its last 10 us, so that an output
* ringing through the band cannot pass on one instant.
let window = time ge (time[last] - 10u)
let line_step_error_pct = 100 * vecmax(error_v * window) / 1.2
let line_step_dip_pct = 100 * vecmax(error_v * (time ge 5u)) / 1.2

let op_fault = $solve_failures gt 0
let solves = $solves
let solve_fallbacks = $solve_fallbacks
let solve_failures = $solve_failures

* Out of regulation before the step, both figures read 100%.
if op_fault
  let line_step_error_pct = 100
  let line_step_dip_pct = 100
end
print line_step_error_pct line_step_dip_pct op_fault solves solve_fallbacks solve_failures
.endc
.end
