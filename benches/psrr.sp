psrr: VOUT ripple over VIN ripple
Xdut vin 0 vout vout vref en ldo
Vin vin 0 dc {vdd} ac 1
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
.include operating_point.inc

* Start the DC solve from the regulated point; the check still refuses a transient fallback.
.nodeset v(vout)=1.2 v(xdut.ref_ramp)=0.6

* Keep the operating point that the AC analysis linearises about, to check it.
.options keepopinfo

.control
set num_threads=1
.endc
.include solve_begin.inc
.control
  ac dec 20 1k 1meg
  set psrr_run = $curplot
  setplot previous
  let solve_fault = regulation_fault(v(vout), 1.2, v(xdut.ref_ramp), 0.6, v(esr) / 10m)
  let solve_unconverged = vecmax(abs(v(esr) / 10m)) gt 1u
.endc
.include solve_end.inc

.control
setplot $psrr_run
let ripple_db = vdb(vout)
* 20 points a decade from 1 kHz: 10 kHz is point 20 and 100 kHz point 40.
let psrr_10k_db = ripple_db[20]
let psrr_100k_db = ripple_db[40]
let op_fault = $solve_failures gt 0
let solves = $solves
let solve_fallbacks = $solve_fallbacks
let solve_failures = $solve_failures

* Out of regulation, the ripple reads 0 dB.
if op_fault
  let psrr_10k_db = 0
  let psrr_100k_db = 0
end
print psrr_10k_db psrr_100k_db op_fault solves solve_fallbacks solve_failures
.endc
.end
