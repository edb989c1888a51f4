feedback_divider: v(fb)/v(vsense) from 1 kHz to 100 MHz with the loop closed at DC
Xdut vin 0 vout vsense vref en ldo
Vin vin 0 {vdd}
Vref vref 0 0.6
Ven en 0 {dvdd}
Cout vout esr 100n
Resr esr 0 10m
Bload vout 0 I = {iload} * min(1, max(v(vout), 0) / 0.2)

* Lbreak closes the loop at DC and opens it above a few millihertz, where Cdrive ties VSENSE to the AC source.
Lbreak vout vsense 1g
Cdrive vsense drive 1
Vdrive drive 0 dc 0 ac 1

* KLU solves the extracted netlist about five times faster than Sparse 1.3.
.options klu

.control
set num_threads=1
ac dec 50 1k 100meg
let ratio = v(xdut.fb) / v(vsense)
let magnitude = abs(ratio)
let phase_deg = 180 / pi * cph(ratio)
let decades = log10(real(frequency))
let points = length(magnitude)

* 1 kHz stands for DC: the feed-forward zero lies decades above it.
let fb_ratio_dc = magnitude[0]

* greatest phase lead inside the range, refined by a parabola on log frequency
let peak = 0
let index = 1
while index < points
  if phase_deg[index] > phase_deg[peak]
    let peak = index
  end
  let index = index + 1
end
let lead_peak_deg = 0
let lead_peak_hz = 0
if phase_deg[peak] > 0
  if peak > 0
    if peak < points - 1
      let below = phase_deg[peak - 1]
      let centre = phase_deg[peak]
      let above = phase_deg[peak + 1]
      let step = decades[peak] - decades[peak - 1]
      let shift = 0.5 * (below - above) / (below - 2 * centre + above)
      let lead_peak_hz = 10 ^ (decades[peak] + shift * step)
      let lead_peak_deg = centre - 0.25 * (below - above) * shift
    end
  end
end

* first fall 3 dB below the DC ratio, interpolated on log frequency
let corner = fb_ratio_dc / sqrt(2)
let found = -1
let index = 1
while index < points
  if found < 0
    if magnitude[index] < corner
      let found = index
    end
  end
  let index = index + 1
end
let fb_3db_hz = 0
if found > 0
  let before = found - 1
  let fraction = (magnitude[before] - corner) / (magnitude[before] - magnitude[found])
  let fb_3db_hz = 10 ^ (decades[before] + fraction * (decades[found] - decades[before]))
end
print fb_ratio_dc lead_peak_deg lead_peak_hz fb_3db_hz
.endc
.end
