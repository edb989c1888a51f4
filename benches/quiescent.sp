quiescent: VIN current less the load current
Xdut vin 0 vout vout vref en ldo
Vin vin 0 {vdd}
Vref vref 0 0.6
Ven en 0 {dvdd}
Cout vout esr 100n
Resr esr 0 10m

* The load is metered, and folds back below 0.2 V like the other benches' loads.
Vset set 0 0.1m
Vmeter vout load 0
Bload load 0 I = v(set) * min(1, max(v(load), 0) / 0.2)

* KLU solves the extracted netlist about five times faster than Sparse 1.3.
.options klu
* A tighter reltol than 1e-3 for the first solve. solve_begin.inc holds the fallbacks.
.options reltol=1e-4
* Magic's substrate mesh joins some pieces of a net only through teraohms, on which the
* transient Newton solve stalled. 1 TOhm from every node to ground adds 4 nA to IQ at typical.
.options rshunt=1e12
.include operating_point.inc

* Start the DC solve from the regulated point; the check still refuses a transient fallback.
.nodeset v(vout)=1.2 v(xdut.ref_ramp)=0.6

.control
set num_threads=1
.endc

.include solve_begin.inc
.control
  op
  set light_run = $curplot
  let solve_fault = regulation_fault(v(vout), 1.2, v(xdut.ref_ramp), 0.6, v(esr) / 10m)
  let solve_unconverged = vecmax(abs(v(esr) / 10m)) gt 1u
.endc
.include solve_end.inc
.control
let light = 1e6 * (-i(Vin) - i(Vmeter))
.endc

* The full load comes from a sweep that starts at the light-load solution. A fresh solve there fell back
* to a transient at slow_cold and 3.6 V on some extractions of the held gate diode.
.include solve_begin.inc
.control
  dc Vset 0.1m 20m 0.995m
  set full_run = $curplot
  let solve_fault = regulation_fault(v(vout), 1.2, v(xdut.ref_ramp), 0.6, v(esr) / 10m)
  let solve_unconverged = vecmax(abs(v(esr) / 10m)) gt 1u
.endc
.include solve_end.inc
.control
let last = length(v(vout)) - 1
let full = 1e6 * (-i(Vin)[last] - i(Vmeter)[last])
.endc

.control
let iq_ua = {$light_run}.light
let ignd_full_ua = {$full_run}.full
let op_fault = $solve_failures gt 0
let solves = $solves
let solve_fallbacks = $solve_fallbacks
let solve_failures = $solve_failures

* A current read out of regulation reads 1 mA.
if op_fault
  let iq_ua = 1000
  let ignd_full_ua = 1000
end
print iq_ua ignd_full_ua op_fault solves solve_fallbacks solve_failures
.endc
.end
