loop_stages: loop gain at 10 kHz split into divider, amplifier, driver and pass stage, and the open-loop ripple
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

* open-loop copy
Xopen vin_open 0 vout_open vsense_open vref en ldo
Vin_open vin_open 0 dc {vdd} ac 1
Cout_open vout_open esr_open 100n
Resr_open esr_open 0 10m
Bload_open vout_open 0 I = {iload} * min(1, max(v(vout_open), 0) / 0.2)

* Lbreak closes the copy's loop at DC, so it regulates at the same point, and Cbreak holds VSENSE at AC ground.
Lbreak vout_open vsense_open 1g
Cbreak vsense_open 0 1

* KLU solves the extracted netlist about five times faster than Sparse 1.3.
.options klu
* Magic's substrate mesh joins some pieces of a net only through teraohms, on which the
* transient Newton solve stalled. 1 TOhm from every node to ground adds 4 nA to IQ at typical.
.options rshunt=1e12
.include ../benches/operating_point.inc

* Start the DC solve from the regulated point; the check still refuses a transient fallback.
.nodeset v(vout)=1.2 v(xdut.ref_ramp)=0.6 v(vout_open)=1.2 v(xopen.ref_ramp)=0.6

* Keep the operating points that the AC analyses linearise about, to check them.
.options keepopinfo

.control
set num_threads=1

* voltage injection, then current injection
ac dec 20 1m 100meg
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 20 1m 100meg

* Tv = -v(vout)/v(vsense); Ti = i into the VOUT side over i into the VSENSE side.
let tv = -ac1.v(vout) / ac1.v(vsense)
let ti = i(Vprobe) / (1 - i(Vprobe))
let loop_gain = (tv * ti - 1) / (tv + ti + 2)
let gain_db = db(loop_gain)
let phase_deg = 180 / pi * cph(loop_gain)
let hertz = real(frequency)

* Every fall through 0 dB counts, interpolated on log frequency, and the least margin is the figure.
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

* 20 points a decade from 1 mHz: 10 kHz is point 140.
let point = 140
let t_10k_db = gain_db[point]

* stages, from the voltage injection
let divider_10k_db = db(ac1.v(xdut.fb)[point] / ac1.v(vsense)[point])
let amplifier_10k_db = db(ac1.v(xdut.ea_out)[point] / (ac1.v(xdut.ref_ramp)[point] - ac1.v(xdut.fb)[point]))
let driver_10k_db = db(ac1.v(xdut.gate)[point] / ac1.v(xdut.ea_out)[point])
let pass_10k_db = db(ac1.v(vout)[point] / ac1.v(xdut.gate)[point])
let hertz_10k = hertz[point]
print t_10k_db divider_10k_db amplifier_10k_db driver_10k_db pass_10k_db crossover_hz pm_deg crossings hertz_10k

* operating points of both copies and both injections
let vout_dc = op1.v(vout)
let vout_open_dc = op1.v(vout_open)
let op_fault = 1
let op_fault = regulation_fault(op1.v(vout), 1.2, op1.v(xdut.ref_ramp), 0.6, op1.v(esr) / 10m) | regulation_fault(op2.v(vout), 1.2, op2.v(xdut.ref_ramp), 0.6, op2.v(esr) / 10m) | regulation_fault(op1.v(vout_open), 1.2, op1.v(xopen.ref_ramp), 0.6, op1.v(esr_open) / 10m)
print vout_dc vout_open_dc op_fault

* VIN ripple with the loop broken
let ripple_open_10k_db = db(ac1.v(vout_open)[point] / ac1.v(vin_open)[point])
let ea_out_ripple_open_10k_db = db(ac1.v(xopen.ea_out)[point] / ac1.v(vin_open)[point])
let gate_ripple_open_10k_db = db(ac1.v(xopen.gate)[point] / ac1.v(vin_open)[point])
print ripple_open_10k_db ea_out_ripple_open_10k_db gate_ripple_open_10k_db

* The amplifier's own VIN ripple referred to its input, which no loop gain lowers.
let amplifier_input_ripple_10k_db = ea_out_ripple_open_10k_db - amplifier_10k_db
print amplifier_input_ripple_10k_db
.endc
.end
