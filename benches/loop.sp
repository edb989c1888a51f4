loop: loop gain by Middlebrook's double injection between VOUT and VSENSE
Xdut vin 0 vout vsense vref en ldo
Vin vin 0 {vdd}
Vref vref 0 0.6
Ven en 0 {dvdd}
Cout vout esr 100n
Resr esr 0 10m
Bload vout 0 I = {iload} * min(1, max(v(vout), 0) / 0.2)

* The probe: VSENSE = VOUT + Vprobe, and Iprobe into VSENSE.
Vprobe vsense vout dc 0 ac 1
Iprobe 0 vsense dc 0 ac 0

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

* Keep the operating points that the AC analyses linearise about, to check them.
.options keepopinfo

.control
set num_threads=1
.endc

* voltage injection
.include solve_begin.inc
.control
  alter @vprobe[acmag] = 1
  alter @iprobe[acmag] = 0
  ac dec 20 1m 100meg
  set voltage_run = $curplot
  setplot previous
  let solve_fault = regulation_fault(v(vout), 1.2, v(xdut.ref_ramp), 0.6, v(esr) / 10m)
  let solve_unconverged = vecmax(abs(v(esr) / 10m)) gt 1u
.endc
.include solve_end.inc

* current injection
.include solve_begin.inc
.control
  alter @vprobe[acmag] = 0
  alter @iprobe[acmag] = 1
  ac dec 20 1m 100meg
  set current_run = $curplot
  setplot previous
  let solve_fault = regulation_fault(v(vout), 1.2, v(xdut.ref_ramp), 0.6, v(esr) / 10m)
  let solve_unconverged = vecmax(abs(v(esr) / 10m)) gt 1u
.endc
.include solve_end.inc

.control
setplot $current_run
* Tv = -v(vout)/v(vsense); Ti = i into the VOUT side over i into the VSENSE side.
let tv = -{$voltage_run}.v(vout) / {$voltage_run}.v(vsense)
let ti = i(Vprobe) / (1 - i(Vprobe))
let loop_gain = (tv * ti - 1) / (tv + ti + 2)
let gain_db = db(loop_gain)
let phase_deg = 180 / pi * cph(loop_gain)
let hertz = real(frequency)

* Every fall through 0 dB counts, interpolated on log frequency, and the least margin is the figure.
* No fall at all means no loop gain to speak of, or none that falls in range: both read 0 and fail.
let points = length(gain_db)
let pm_deg = 0
let crossover_hz = 0
let crossings = 0
let index = 1
while index < points
  if gain_db[index - 1] >= 0
    if gain_db[index] < 0
      let before = index - 1
      let fraction = gain_db[before] / (gain_db[before] - gain_db[index])
      let margin = 180 + phase_deg[before] + fraction * (phase_deg[index] - phase_deg[before])
      let least = 0
      if crossings eq 0
        let least = 1
      end
      if margin lt pm_deg
        let least = 1
      end
      if least eq 1
        let pm_deg = margin
        let crossover_hz = exp(ln(hertz[before]) + fraction * (ln(hertz[index]) - ln(hertz[before])))
      end
      let crossings = crossings + 1
    end
  end
  let index = index + 1
end

* Amplifier gain at the lowest frequency, read in the current injection. The voltage injection holds
* the differential input far below VOUT's swing, so a path from VOUT or the block's ground into ea_out
* swamps the reading there.
let ea_input = {$current_run}.v(xdut.ref_ramp) - {$current_run}.v(xdut.fb)
let ea_gain_db = db({$current_run}.v(xdut.ea_out)[0] / ea_input[0])
let gate_over_ea_db = db({$voltage_run}.v(xdut.gate)[0] / {$voltage_run}.v(xdut.ea_out)[0])
let loop_gain_dc_db = gain_db[0]

* A loop gain that starts out negative is positive feedback at DC, whatever its margin reads.
let positive_feedback = 1
let positive_feedback = abs(phase_deg[0]) gt 90

* both injections' operating points
let op_fault = $solve_failures gt 0
let solves = $solves
let solve_fallbacks = $solve_fallbacks
let solve_failures = $solve_failures

* Out of regulation or with positive feedback, every figure reads 0.
if op_fault | positive_feedback
  let pm_deg = 0
  let crossover_hz = 0
  let crossings = 0
  let ea_gain_db = 0
  let gate_over_ea_db = 0
  let loop_gain_dc_db = 0
end
print pm_deg crossover_hz crossings ea_gain_db gate_over_ea_db loop_gain_dc_db op_fault positive_feedback
print solves solve_fallbacks solve_failures
.endc
.end
