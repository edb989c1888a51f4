supply_headroom: the first stage's branch currents while VIN falls from 1.5 to 1.2 V at 20 mA
Xdut vin 0 vout vout vref en ldo
Vin vin 0 1.5
Vref vref 0 0.6
Ven en 0 {dvdd}
Cout vout esr 100n
Resr esr 0 10m
Bload vout 0 I = 20m * min(1, max(v(vout), 0) / 0.2)

* KLU solves the extracted netlist about five times faster than Sparse 1.3.
.options klu
* Magic's substrate mesh joins some pieces of a net only through teraohms, on which the
* transient Newton solve stalled. 1 TOhm from every node to ground adds 4 nA to IQ at typical.
.options rshunt=1e12

* Start the DC solve from the regulated point at 1.5 V, and sweep down from there.
.nodeset v(vout)=1.2 v(xdut.ref_ramp)=0.6

.control
set num_threads=1
* The schematic's device currents; the extracted netlist names its devices anew.
save v(vout) v(vin) @n.xdut.xcore.xmtail.nsg13_hv_pmos[ids] @n.xdut.xcore.xmreplica_tail.nsg13_hv_pmos[ids]
save @n.xdut.xcore.xmload_ref.nsg13_lv_nmos[ids] @n.xdut.xcore.xmload_fb.nsg13_lv_nmos[ids]
save @n.xdut.xcore.xmbleed_ref.nsg13_lv_nmos[ids] @n.xdut.xcore.xmbleed_fb.nsg13_lv_nmos[ids]
dc Vin 1.5 1.2 -0.01

let tail = abs(@n.xdut.xcore.xmtail.nsg13_hv_pmos[ids])
let replica = abs(@n.xdut.xcore.xmreplica_tail.nsg13_hv_pmos[ids])
let diode_ref = @n.xdut.xcore.xmload_ref.nsg13_lv_nmos[ids]
let diode_fb = @n.xdut.xcore.xmload_fb.nsg13_lv_nmos[ids]
let share_ref = diode_ref / (diode_ref + @n.xdut.xcore.xmbleed_ref.nsg13_lv_nmos[ids])
let share_fb = diode_fb / (diode_fb + @n.xdut.xcore.xmbleed_fb.nsg13_lv_nmos[ids])

* At 1.5 V, and at the lowest VIN where VOUT is within 1% of 1.2 V, the dropout point of the sweep.
let vin = v(vin)
let regulating = abs(v(vout) - 1.2) le 0.012
let last = 0
let index = 0
while index < length(vin)
  if regulating[index]
    let last = index
  end
  let index = index + 1
end
let tail_ua_top = 1e6 * tail[0]
let replica_ua_top = 1e6 * replica[0]
let share_ref_top = share_ref[0]
let share_fb_top = share_fb[0]
let diode_share_top = min(share_ref[0], share_fb[0])
let vin_dropout = vin[last]
let tail_ua_dropout = 1e6 * tail[last]
let replica_ua_dropout = 1e6 * replica[last]
let diode_share_dropout = min(share_ref[last], share_fb[last])
print tail_ua_top replica_ua_top diode_share_top vin_dropout tail_ua_dropout replica_ua_dropout diode_share_dropout
print share_ref_top share_fb_top
.endc
.end
