* Operating-point check of the regulator benches
.control
* 1 where VOUT is more than 2% from its target, ref_ramp more than 1% from VREF,
* or more than 1 uA flows into Cout, at any point of the vectors given.
* A DC solution carries no current in Cout; ngspice's transient fallback for a failed DC solve does.
define regulation_fault(vout, target, ramp, vref, cout) (vecmax(abs(vout / target - 1)) gt 0.02) | (vecmax(abs(ramp / vref - 1)) gt 0.01) | (vecmax(abs(cout)) gt 1u)

* 1 where VOUT is above 60 mV or more than 1 uA flows into Cout: the start of a disabled or unpowered block.
define off_fault(vout, cout) (vecmax(abs(vout)) gt 0.06) | (vecmax(abs(cout)) gt 1u)

* solve counts, printed by every bench
set solve_last = 2
set solves = 0
set solve_fallbacks = 0
set solve_failures = 0
.endc
