cp_range: pump currents against VCTRL, up/down match, ceiling and floor clamps, standby current

* bias
Vbias vdd_bias 0 {vdd}
Ibias vdd_bias ibias 5u
Xbias vdd_bias 0 ibias en vbn vbp vbna enrun nutrec_bias

* logic drivers
* dc values set the held state for the sweeps, the EN waveform gives standby after 2 us
Vlogic vdd_logic 0 {vdd}
Vupin upin 0 dc 0
Vdnin dnin 0 dc 0
Venin enin 0 dc {vdd} pwl(0 {vdd} 2u {vdd} 2.0002u 0)
Rupin upin upr 1k
Rdnin dnin dnr 1k
Renin enin enr 1k
Xupb upb upr vdd_logic 0 sg13g2_inv_1
Xup up upb vdd_logic 0 sg13g2_inv_1
Xdnb dnb dnr vdd_logic 0 sg13g2_inv_1
Xdn dn dnb vdd_logic 0 sg13g2_inv_1
Xen en enr vdd_logic 0 sg13g2_buf_1

* pump under test
* The supply current is read at the pump's VSS, so that the preset's output current goes to
* the hold source and not into the figure. The preset's bias line is held 0.3 V below VSS,
* because its sink alone leaks 1.3 uA with its gate at VSS (ff, 105 C).
Vcp vdd_cp 0 {vdd}
Vss_cp vss_cp 0 0
Vpreset_off preset_off 0 -0.3
Xcp vdd_cp vss_cp up upb dn dnb en vbn vbp preset_off vctrl vfilt nutrec_cp
Vhold hold 0 {vdd - 0.3}
Rhold vctrl hold 1
* VFILT follows VCTRL through a source that reads the ceiling clamp's current
Vfilt vctrl vfilt 0

.control
op
let supply = v(vdd_cp)
set full = "$&supply"
let level = supply - 0.12
set top = "$&level"
let level = supply - 0.22
set rate16 = "$&level"
let level = (0.45 + supply - 0.12) / 2
set centre = "$&level"
let level = supply - 0.14
set clamp_point = "$&level"
let level = supply - 0.25
set clamp_base = "$&level"

* sweeps with UP held, DN held and neither
alter vupin dc = $full
dc vhold 0.25 $full 0.005
set upplot = $curplot
alter vupin dc = 0
alter vdnin dc = $full
dc vhold 0.25 $full 0.005
set dnplot = $curplot
alter vdnin dc = 0
dc vhold 0.25 $full 0.005
let sweep_v = v(vctrl)
let held_up = {$upplot}.vhold#branch
let held_dn = {$dnplot}.vhold#branch
let idle = vhold#branch
let clamp = vfilt#branch
let dump_up = {$upplot}.v(xcp.dump) - {$upplot}.v(vctrl)
let dump_dn = {$dnplot}.v(xcp.dump) - {$dnplot}.v(vctrl)

* the pump's own currents, with the clamps' and leakage currents taken out
let up_a = held_up - idle
let dn_a = idle - held_dn

* sample nearest below each point
let npoints = length(sweep_v)
let centre_index = 0
let rate16_index = 0
let clamp_index = 0
let base_index = 0
let index = 0
while index < npoints
  if sweep_v[index] <= $centre
    let centre_index = index
  end
  if sweep_v[index] <= $rate16
    let rate16_index = index
  end
  if sweep_v[index] <= $clamp_point
    let clamp_index = index
  end
  if sweep_v[index] <= $clamp_base
    let base_index = index
  end
  let index = index + 1
end
let icp_up_ua = up_a[centre_index] * 1e6
let icp_dn_ua = dn_a[centre_index] * 1e6
let icp_up_16m_ua = up_a[rate16_index] * 1e6
let icp_dn_16m_ua = dn_a[rate16_index] * 1e6

* worst up/down mismatch and dump node error from 0.45 V to VDD - 0.12 V
let mismatch = 0
let dump_error = 0
let index = 0
while index < npoints
  if sweep_v[index] >= 0.45 & sweep_v[index] <= $top
    let error = abs(up_a[index] / dn_a[index] - 1)
    if error > mismatch
      let mismatch = error
    end
    let error = max(abs(dump_up[index]), abs(dump_dn[index]))
    if error > dump_error
      let dump_error = error
    end
  end
  let index = index + 1
end
let mismatch_pct = mismatch * 100
let dump_error_mv = dump_error * 1000

* ceiling: where the clamp takes all of the held up current, or VDD if it never does
* The clamp's current rises steeply there, so the pump current is read at the sample below.
let ceiling_index = npoints - 1
let index = npoints - 1
while index > centre_index
  if held_up[index] <= 0
    let ceiling_index = index
  end
  let index = index - 1
end
let ceiling_v = sweep_v[ceiling_index]
let ceiling_ua = up_a[ceiling_index - 1] * 1e6

* ceiling clamp's current at VDD - 0.14 V against the pump current there
* VFILT also carries the preset switches' leakage (11 nA at ff, 105 C), which is taken
* out as the current at VDD - 0.25 V, where the clamp is off.
let clamp_a = clamp[clamp_index] - clamp[base_index]
let clamp_na = clamp_a * 1e9
let clamp_pct = clamp_a / dn_a[clamp_index] * 100

* floor: where the clamp supplies all of the held down current
let floor_index = 0
let index = 0
while index < centre_index
  if held_dn[index] >= 0
    let floor_index = index
  end
  let index = index + 1
end
let floor_v = sweep_v[floor_index]
let floor_ua = dn_a[floor_index] * 1e6

echo "icp_up_ua = $&icp_up_ua"
echo "icp_dn_ua = $&icp_dn_ua"
echo "icp_up_16m_ua = $&icp_up_16m_ua"
echo "icp_dn_16m_ua = $&icp_dn_16m_ua"
echo "mismatch_pct = $&mismatch_pct"
echo "dump_error_mv = $&dump_error_mv"
echo "ceiling_v = $&ceiling_v"
echo "ceiling_ua = $&ceiling_ua"
echo "clamp_na = $&clamp_na"
echo "clamp_pct = $&clamp_pct"
echo "floor_v = $&floor_v"
echo "floor_ua = $&floor_ua"

* supply current at the 16 Mbit/s point and in standby, from a transient
alter vhold dc = $rate16
tran 20n 20u
meas tran idd_run avg i(vss_cp) from=1u to=2u
meas tran idd_standby avg i(vss_cp) from=15u to=20u
let idd_16m_ua = idd_run * 1e6
let idd_standby_na = idd_standby * 1e9
echo "idd_16m_ua = $&idd_16m_ua"
echo "idd_standby_na = $&idd_standby_na"
.endc

.end
