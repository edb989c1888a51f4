load_step: VOUT for a load step from 0.1 to 20 mA with a 10 us edge
Xdut vin 0 vout vout vref en ldo
Vin vin 0 {vdd}
Vref vref 0 0.6
Ven en 0 {dvdd}
Cout vout esr 100n
Resr esr 0 10m
Vset set 0 pwl(0 0.1m 5u 0.1m 15u 20m)
Vmeter vout load 0
Bload load 0 I = v(set) * min(1, max(v(load), 0) / 0.2)

* KLU solves the extracted netlist about five times faster than Sparse 1.3.
.options klu
* A tighter reltol than 1e-3 for the first solve. solve_begin.inc holds the fallbacks.
.options reltol=1e-4
* Magic's substrate mesh joins some pieces of a net only through teraohms, on which the
* transient Newton solve stalled. 1 TOhm from every node to ground adds 4 nA to IQ at typical.
.options rshunt=1e12
* 1 fF from every node to ground: nodes of the extracted metal mesh have no capacitance of their
* own, and start-up runs stopped on a time step too small there on some extractions of the block.
.options cshunt=1e-15
.include operating_point.inc

* Start the DC solve from the regulated point; the check still refuses a transient fallback.
.nodeset v(vout)=1.2 v(xdut.ref_ramp)=0.6

.control
set num_threads=1
.endc

* operating point at the start
.include solve_begin.inc
.control
  tran 20n 40u
  let solve_fault = regulation_fault(v(vout)[0], 1.2, v(xdut.ref_ramp)[0], 0.6, v(esr)[0] / 10m)
  let solve_unconverged = vecmax(abs(v(esr)[0] / 10m)) gt 1u
.endc
.include solve_end.inc

.control
let before = v(vout)[0]
let undershoot = before - vecmin(v(vout))
let quiescent = -i(Vin)[0] - i(Vmeter)[0]
let undershoot_mv = 1000 * undershoot
let settle_time = 100n * undershoot / 20m
let fom_ns = 1e9 * settle_time * quiescent / 20m
let iq_ua = 1e6 * quiescent

let op_fault = $solve_failures gt 0
let solves = $solves
let solve_fallbacks = $solve_fallbacks
let solve_failures = $solve_failures

* Out of regulation, VOUT falls all the way and the ground takes 1 mA.
if op_fault
  let undershoot_mv = 1200
  let iq_ua = 1000
  let fom_ns = 1e9 * 100n * 1.2 / 20m * 1m / 20m
end
print undershoot_mv fom_ns iq_ua op_fault solves solve_fallbacks solve_failures
.endc
.end
