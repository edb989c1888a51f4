dropout: VIN falling from 1.5 to 1.0 V at 20 mA
Xdut vin 0 vout vout vref en ldo
Vin vin 0 {vdd}
Vref vref 0 0.6
Ven en 0 {dvdd}
Cout vout esr 100n
Resr esr 0 10m

* The sink folds back below 0.2 V, so a starved pass device still gives a solution.
Bload vout 0 I = 20m * min(1, max(v(vout), 0) / 0.2)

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

* operating point at 1.5 V, and no current in Cout anywhere
.include solve_begin.inc
.control
  dc Vin 1.5 1.0 -0.005
  let solve_fault = regulation_fault(v(vout)[0], 1.2, v(xdut.ref_ramp)[0], 0.6, v(esr) / 10m)
  let solve_unconverged = vecmax(abs(v(esr) / 10m)) gt 1u
.endc
.include solve_end.inc

.control
let vin_v = v(vin)
let vout_v = v(vout)
let points = length(vout_v)
let start = vout_v[0]
let limit = 0.99 * start

* first point 1% below the start
let index = 0
let found = -1
while index < points
  if found < 0
    if vout_v[index] < limit
      let found = index
    end
  end
  let index = index + 1
end

let op_fault = $solve_failures gt 0
let solves = $solves
let solve_fallbacks = $solve_fallbacks
let solve_failures = $solve_failures

* Where VOUT never regulated, or never fell, the dropout is 1.5 V less VOUT at 1.5 V.
let dropout = vin_v[0] - start
if start >= 0.99 * 1.2
  if found > 0
    let before = found - 1
    let fraction = (vout_v[before] - limit) / (vout_v[before] - vout_v[found])
    let vin_cross = vin_v[before] + fraction * (vin_v[found] - vin_v[before])
    let dropout = vin_cross - limit
  end
end
let dropout_mv = 1000 * dropout
let vout_peak_error_pct = 100 * (vecmax(vout_v) - 1.2) / 1.2

* A regulator out of regulation at 1.5 V drops all of VIN.
if op_fault
  let dropout_mv = 1000 * vin_v[0]
  let vout_peak_error_pct = 100
end
print dropout_mv vout_peak_error_pct op_fault solves solve_fallbacks solve_failures
.endc
.end
