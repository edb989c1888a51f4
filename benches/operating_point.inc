* Operating-point check of the regulator benches
.control
* 1 where VOUT is more than 2% from its target, ref_ramp more than 1% from VREF,
* or more than 1 uA flows into Cout, at any point of the vectors given.
* A DC solution carries no current in Cout; ngspice's transient fallback for a failed DC solve does.
define regulation_fault(vout, target, ramp, vref, cout) (vecmax(abs(vout / target - 1)) gt 0.02) | (vecmax(abs(ramp / vref - 1)) gt 0.01) | (vecmax(abs(cout)) gt 1u)
.endc
