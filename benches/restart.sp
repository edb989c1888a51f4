restart: a DC solve started from VOUT at 0.47 V
Xdut vin 0 vout vout vref en ldo
Vin vin 0 {vdd}
Vref vref 0 0.6
Ven en 0 {dvdd}
Cout vout esr 100n
Resr esr 0 10m
Bload vout 0 I = {iload} * min(1, max(v(vout), 0) / 0.2)

* the start of the solve
.nodeset v(vout)=0.47

* KLU solves the extracted netlist about five times faster than Sparse 1.3.
.options klu
* A tighter reltol than 1e-3 for the first solve. solve_begin.inc holds the fallbacks.
.options reltol=1e-4
* Magic's substrate mesh joins some pieces of a net only through teraohms, on which the
* transient Newton solve stalled. 1 TOhm from every node to ground adds 4 nA to IQ at typical.
.options rshunt=1e12
.include operating_point.inc

.control
set num_threads=1
* Steps 0 and 1 of the solve sequence, which both start from the nodeset, and not the transient step,
* which settles where the block starts up and would hide the second state looked for.
set solve_last = 1
.endc

.include solve_begin.inc
.control
  op
  set restart_run = $curplot
  let solve_fault = regulation_fault(v(vout), 1.2, v(xdut.ref_ramp), 0.6, v(esr) / 10m)
  let solve_unconverged = vecmax(abs(v(esr) / 10m)) gt 1u
.endc
.include solve_end.inc

.control
setplot $restart_run
let vout_error_pct = 100 * abs(v(vout) - 1.2) / 1.2
let op_fault = $solve_failures gt 0
let solves = $solves
let solve_fallbacks = $solve_fallbacks
let solve_failures = $solve_failures

* Out of regulation, the error reads 100%.
if op_fault
  let vout_error_pct = 100
end
print vout_error_pct op_fault solves solve_fallbacks solve_failures
.endc
.end
