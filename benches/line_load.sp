line_load: VOUT error over line and load
Xdut vin 0 vout vout vref en ldo
Vin vin 0 {vdd}
Vref vref 0 0.6
Ven en 0 1.2
Cout vout esr 100n
Resr esr 0 10m

* The load folds back below 0.2 V, so no sweep can settle with VOUT driven below ground.
Vset set 0 0.1m
Bload vout 0 I = v(set) * min(1, max(v(vout), 0) / 0.2)

* KLU solves the extracted netlist about five times faster than Sparse 1.3.
.options klu
* A tighter reltol than 1e-3: fresh DC solves of the extracted block at 3.6 V fell back to a
* transient on some extractions, and converged with it.
.options reltol=1e-4
* Magic's substrate mesh joins some pieces of a net only through teraohms, on which the
* transient Newton solve stalled. 1 TOhm from every node to ground adds 4 nA to IQ at typical.
.options rshunt=1e12
.include operating_point.inc

* Start the DC solve from the regulated point; the check still refuses a transient fallback.
.nodeset v(vout)=1.2 v(xdut.ref_ramp)=0.6

.control
set num_threads=1

* line at the least and the greatest load
alter @vset[dc] = 0.1m
dc Vin 1.5 3.6 0.1
let line_light = vecmax(abs(v(vout) - 1.2))
alter @vset[dc] = 20m
dc Vin 1.5 3.6 0.1
let line_full = vecmax(abs(v(vout) - 1.2))

* load at both ends of the line
alter @vin[dc] = 1.5
dc Vset 0.1m 20m 0.995m
let load_low = vecmax(abs(v(vout) - 1.2))
alter @vin[dc] = 3.6
dc Vset 0.1m 20m 0.995m
let load_high = vecmax(abs(v(vout) - 1.2))

* operating point at every point of the four sweeps
let op_fault = 1
let op_fault = regulation_fault(dc1.v(vout), 1.2, dc1.v(xdut.ref_ramp), 0.6, dc1.v(esr) / 10m) | regulation_fault(dc2.v(vout), 1.2, dc2.v(xdut.ref_ramp), 0.6, dc2.v(esr) / 10m) | regulation_fault(dc3.v(vout), 1.2, dc3.v(xdut.ref_ramp), 0.6, dc3.v(esr) / 10m) | regulation_fault(v(vout), 1.2, v(xdut.ref_ramp), 0.6, v(esr) / 10m)

let worst = dc1.line_light
if dc2.line_full > worst
  let worst = dc2.line_full
end
if dc3.load_low > worst
  let worst = dc3.load_low
end
if load_high > worst
  let worst = load_high
end
let vout_error_pct = 100 * worst / 1.2
if op_fault
  let vout_error_pct = 100
end
print vout_error_pct op_fault
.endc
.end
