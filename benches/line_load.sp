line_load: VOUT error over line and load
Xdut vin 0 vout vout vref en ldo
Vin vin 0 {vdd}
Vref vref 0 0.6
Ven en 0 {dvdd}
Cout vout esr 100n
Resr esr 0 10m

* The load folds back below 0.2 V, so no sweep can settle with VOUT driven below ground.
Vset set 0 0.1m
Bload vout 0 I = v(set) * min(1, max(v(vout), 0) / 0.2)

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
alter @vset[dc] = 0.1m
.endc

* line at the least and the greatest load, each point checked
.include solve_begin.inc
.control
  dc Vin 1.5 3.6 0.1
  set light_run = $curplot
  let solve_fault = regulation_fault(v(vout), 1.2, v(xdut.ref_ramp), 0.6, v(esr) / 10m)
  let solve_unconverged = vecmax(abs(v(esr) / 10m)) gt 1u
.endc
.include solve_end.inc
.control
alter @vset[dc] = 20m
.endc
.include solve_begin.inc
.control
  dc Vin 1.5 3.6 0.1
  set full_run = $curplot
  let solve_fault = regulation_fault(v(vout), 1.2, v(xdut.ref_ramp), 0.6, v(esr) / 10m)
  let solve_unconverged = vecmax(abs(v(esr) / 10m)) gt 1u
.endc
.include solve_end.inc

* load at both ends of the line
.control
alter @vin[dc] = 1.5
.endc
.include solve_begin.inc
.control
  dc Vset 0.1m 20m 0.995m
  set low_run = $curplot
  let solve_fault = regulation_fault(v(vout), 1.2, v(xdut.ref_ramp), 0.6, v(esr) / 10m)
  let solve_unconverged = vecmax(abs(v(esr) / 10m)) gt 1u
.endc
.include solve_end.inc
.control
alter @vin[dc] = 3.6
.endc
.include solve_begin.inc
.control
  dc Vset 0.1m 20m 0.995m
  set high_run = $curplot
  let solve_fault = regulation_fault(v(vout), 1.2, v(xdut.ref_ramp), 0.6, v(esr) / 10m)
  let solve_unconverged = vecmax(abs(v(esr) / 10m)) gt 1u
.endc
.include solve_end.inc

.control
let line_light = vecmax(abs({$light_run}.v(vout) - 1.2))
let line_full = vecmax(abs({$full_run}.v(vout) - 1.2))
let load_low = vecmax(abs({$low_run}.v(vout) - 1.2))
let load_high = vecmax(abs({$high_run}.v(vout) - 1.2))
let worst = line_light
if line_full > worst
  let worst = line_full
end
if load_low > worst
  let worst = load_low
end
if load_high > worst
  let worst = load_high
end
let vout_error_pct = 100 * worst / 1.2
let op_fault = $solve_failures gt 0
let solves = $solves
let solve_fallbacks = $solve_fallbacks
let solve_failures = $solve_failures
if op_fault
  let vout_error_pct = 100
end
print vout_error_pct op_fault solves solve_fallbacks solve_failures
.endc
.end
