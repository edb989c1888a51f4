startup: VOUT after EN rises at 1 us, with VIN at the supply
Xdut vin 0 vout vout vref en ldo
Vin vin 0 {vdd}
Vref vref 0 0.6
Ven en 0 pwl(0 0 1u 0 1.01u {dvdd})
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

.control
set num_threads=1
.endc

* the start, disabled or unpowered
.include solve_begin.inc
.control
  * Steps of 100 ns read the figures of 50 ns steps within 0.02 points of peak error and 1% of
  * inrush in half the time; steps of 200 ns read the inrush 6% high at fast_cold.
  tran 100n 250u
  let solve_fault = off_fault(v(vout)[0], v(esr)[0] / 10m)
  let solve_unconverged = vecmax(abs(v(esr)[0] / 10m)) gt 1u
.endc
.include solve_end.inc

.control
let edge = 1u
let vout_v = v(vout)
let error_v = abs(vout_v - 1.2)
let points = length(vout_v)
let last = points - 1
let window = time[last] - edge

let peak_error_pct = 100 * (vecmax(vout_v) - 1.2) / 1.2
if peak_error_pct < 0
  let peak_error_pct = 0
end
let settle_error_pct = 100 * error_v[last] / 1.2
let inrush_ma = 1000 * vecmax(-i(Vin))

* last point outside 1% of 1.2 V, and the return into the band after it
let outside = error_v gt 0.012
let final = vecmax(outside * vector(points))
let settle_time = 0
if vecmax(outside) > 0
  let settle_time = window
  if final < last
    let next = final + 1
    let fraction = (error_v[final] - 0.012) / (error_v[final] - error_v[next])
    let settle_time = time[final] + fraction * (time[next] - time[final]) - edge
  end
end
if settle_time < 0
  let settle_time = 0
end
let settle_time_us = 1e6 * settle_time

* The end of the run is checked without Cout's current, which there is a settling tail.
let op_fault = 1
let op_fault = regulation_fault(vout_v[last], 1.2, v(xdut.ref_ramp)[last], 0.6, 0) | ($solve_failures gt 0)
let solves = $solves
let solve_fallbacks = $solve_fallbacks
let solve_failures = $solve_failures

* A start that ends out of regulation fails every figure.
if op_fault
  let peak_error_pct = 100
  let settle_error_pct = 100
  let settle_time_us = 1e6 * window
  let inrush_ma = 1000
end
print peak_error_pct settle_error_pct settle_time_us inrush_ma op_fault solves solve_fallbacks solve_failures
.endc
.end
