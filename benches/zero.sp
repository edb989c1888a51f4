zero: where the Miller capacitor's impedance equals its nulling resistor's, in the regulating loop
Xdut vin 0 vout vsense vref en ldo
Vin vin 0 {vdd}
Vref vref 0 0.6
Ven en 0 {dvdd}
Cout vout esr 100n
Resr esr 0 10m
Bload vout 0 I = {iload} * min(1, max(v(vout), 0) / 0.2)

* The loop bench's voltage injection drives the loop, and with it the Miller branch.
Vprobe vsense vout dc 0 ac 1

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
  ac dec 50 100 100meg
  set zero_run = $curplot
  setplot previous
  let solve_fault = regulation_fault(v(vout), 1.2, v(xdut.ref_ramp), 0.6, v(esr) / 10m)
  let solve_unconverged = vecmax(abs(v(esr) / 10m)) gt 1u
.endc
.include solve_end.inc

.control
setplot $zero_run
* One current flows through the capacitor (ea_out to mz) and the resistor (mz to d_ref), so the two
* voltages are equal where the two impedances are. The first fall through that point is the zero.
let capacitor_db = db(v(xdut.ea_out) - v(xdut.mz))
let resistor_db = db(v(xdut.mz) - v(xdut.d_ref))
let excess_db = capacitor_db - resistor_db
let hertz = real(frequency)
let points = length(excess_db)
* Built from the measured vectors, so that a missing net leaves the figure unprinted.
let zero_hz = 0 * excess_db[0]
let found = 0
let index = 1
while index < points
  if found eq 0
    if excess_db[index - 1] >= 0
      if excess_db[index] < 0
        let before = index - 1
        let fraction = excess_db[before] / (excess_db[before] - excess_db[index])
        let zero_hz = exp(ln(hertz[before]) + fraction * (ln(hertz[index]) - ln(hertz[before])))
        let found = 1
      end
    end
  end
  let index = index + 1
end
let zero_khz = zero_hz / 1000

let op_fault = $solve_failures gt 0
let solves = $solves
let solve_fallbacks = $solve_fallbacks
let solve_failures = $solve_failures

* Out of regulation, or with no crossing in range, the zero reads 0.
if op_fault
  let zero_khz = 0 * zero_hz
end
print op_fault solves solve_fallbacks solve_failures
print zero_khz
.endc
.end
