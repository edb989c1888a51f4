disabled: VOUT and the VIN current with EN low, at the supply
Xdut vin 0 vout vout vref en ldo
Vin vin 0 {vdd}
Vref vref 0 0.6
Ven en 0 0
Cout vout esr 100n
Resr esr 0 10m
Bload vout 0 I = {iload} * min(1, max(v(vout), 0) / 0.2)

* KLU solves the extracted netlist about five times faster than Sparse 1.3.
.options klu
* A tighter reltol than 1e-3 for the first solve. solve_begin.inc holds the fallbacks.
.options reltol=1e-4
* With EN low many nodes carry only femtoamps at cold, and at fs, -40 C and 1.5 V the DC solve with
* the other benches' 1 TOhm shunts failed, or ended on a transient that had not settled, on eight of
* nine extractions tried. 10 GOhm from every node to ground solves there, and adds about 0.15 uA per
* volt of VIN to the VIN current.
.options rshunt=1e10
.include operating_point.inc

* Start the DC solve from the disabled state.
.nodeset v(vout)=0

.control
set num_threads=1
.endc

* Only an unconverged solve is faulty here: a disabled block that holds VOUT up is in a state of its own,
* which the figure judges.
.include solve_begin.inc
.control
  op
  set disabled_run = $curplot
  let solve_unconverged = vecmax(abs(v(esr) / 10m)) gt 1u
  let solve_fault = solve_unconverged
.endc
.include solve_end.inc

.control
setplot $disabled_run
let vout_mv = 1000 * abs(v(vout))
let vin_current_ua = -1e6 * i(Vin)
let op_fault = $solve_failures gt 0
let solves = $solves
let solve_fallbacks = $solve_fallbacks
let solve_failures = $solve_failures

* With no DC state, VOUT reads the whole 1.2 V and the current 1 mA.
if op_fault
  let vout_mv = 1200
  let vin_current_ua = 1000
end
print vout_mv vin_current_ua op_fault solves solve_fallbacks solve_failures
.endc
.end
