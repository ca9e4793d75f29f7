cp_range: pump output current against VCTRL, floor clamp and preset

.param mid = {(0.45 + vdd - 0.12) / 2}

* bias
Vbias vdd_bias 0 {vdd}
Ibias vdd_bias ibias 5u
Xbias vdd_bias 0 ibias vdd_bias vbn vbp vbna nutrec_bias

* logic drivers
* dc values set the held state for the sweeps, the waveforms give idle and then a long DN
Vlogic vdd_logic 0 {vdd}
Vupin upin 0 dc 0
Vdnin dnin 0 dc 0 pwl(0 0 2u 0 2.0002u {vdd})
Venin enin 0 {vdd}
Rupin upin upr 1k
Rdnin dnin dnr 1k
Renin enin enr 1k
Xupb upb upr vdd_logic 0 sg13g2_inv_1
Xup up upb vdd_logic 0 sg13g2_inv_1
Xdnb dnb dnr vdd_logic 0 sg13g2_inv_1
Xdn dn dnb vdd_logic 0 sg13g2_inv_1
Xen en enr vdd_logic 0 sg13g2_buf_1
Xidleb idleb 0 vdd_logic 0 sg13g2_inv_1
Xidle idle idleb vdd_logic 0 sg13g2_inv_1
Xenlow enlow 0 vdd_logic 0 sg13g2_buf_1

* pump under test
Vcp vdd_cp 0 {vdd}
Xcp vdd_cp 0 up upb dn dnb en vbn vbp vbna vctrl vfilt nutrec_cp
Xlf vdd_cp vctrl vfilt nutrec_lf
Vhold hold 0 {mid}
Rhold vctrl hold 100

* preset copies, one from each rail
Vcplow vdd_low 0 {vdd}
Xcplow vdd_low 0 idle idleb idle idleb enlow vbn vbp vbna vctrl_low vfilt_low nutrec_cp
Xlflow vdd_low vctrl_low vfilt_low nutrec_lf
Vcphigh vdd_high 0 {vdd}
Xcphigh vdd_high 0 idle idleb idle idleb enlow vbn vbp vbna vctrl_high vfilt_high nutrec_cp
Xlfhigh vdd_high vctrl_high vfilt_high nutrec_lf
.ic v(vctrl)={mid} v(vfilt)={mid} v(vctrl_low)=0 v(vfilt_low)=0 v(vctrl_high)={vdd} v(vfilt_high)={vdd}

.control
op
let supply = v(vdd_cp)
set full = "$&supply"
let centre = (0.45 + supply - 0.12) / 2
set centre = "$&centre"

* sweeps with UP held, DN held and neither
alter vupin dc = $full
dc vhold 0.3 $full 0.005
set upplot = $curplot
alter vupin dc = 0
alter vdnin dc = $full
dc vhold 0.3 $full 0.005
set dnplot = $curplot
alter vdnin dc = 0
dc vhold 0.3 $full 0.005
let sweep_v = v(vctrl)
let up_a = {$upplot}.vhold#branch
let dn_a = -{$dnplot}.vhold#branch
let idle_a = vhold#branch

* mid-window currents and the window around them
let npoints = length(sweep_v)
let centre_index = 0
let index = 0
while index < npoints
  if sweep_v[index] < $centre
    let centre_index = index
  end
  let index = index + 1
end
let up_mid = up_a[centre_index]
let dn_mid = dn_a[centre_index]
let up_error = abs(up_a / up_mid - 1)
let dn_error = abs(dn_a / dn_mid - 1)
let low_index = centre_index
let index = centre_index
while index >= 0
  if up_error[index] > 0.1 | dn_error[index] > 0.1
    let index = -1
  else
    let low_index = index
    let index = index - 1
  end
end
let high_index = centre_index
let index = centre_index
while index < npoints
  if up_error[index] > 0.1 | dn_error[index] > 0.1
    let index = npoints
  else
    let high_index = index
    let index = index + 1
  end
end
let icp_up_ua = up_mid * 1e6
let icp_dn_ua = dn_mid * 1e6
let window_low_v = sweep_v[low_index]
let window_high_v = sweep_v[high_index]

* largest idle leakage into VCTRL over 0.45 V to VDD - 0.12 V
let leak_a = 0
let index = 0
while index < npoints
  if sweep_v[index] >= 0.45 & sweep_v[index] <= $full - 0.12 & abs(idle_a[index]) > leak_a
    let leak_a = abs(idle_a[index])
  end
  let index = index + 1
end
let leak_na = leak_a * 1e9
set icp_up_ua = "$&icp_up_ua"
set icp_dn_ua = "$&icp_dn_ua"
set window_low_v = "$&window_low_v"
set window_high_v = "$&window_high_v"
set leak_na = "$&leak_na"

* long DN with the hold source removed, idle current and the preset, in one transient
alter rhold = 1e12
tran 10n 15u
let clamp_v = v(vctrl)[length(v(vctrl)) - 1]
meas tran idd_a avg i(vcp) from=1u to=2u
let idd_ua = -idd_a * 1e6
meas tran preset_low find v(vctrl_low) at=14u
meas tran preset_high find v(vctrl_high) at=14u
let preset_v = $full - preset_low

* settling: last sample outside 5 mV of the final value, over both copies and both nodes
let error = max(max(abs(v(vctrl_low) - preset_low), abs(v(vfilt_low) - preset_low)), max(abs(v(vctrl_high) - preset_high), abs(v(vfilt_high) - preset_high)))
let last_out = 0
let index = 0
let nsamples = length(time)
while index < nsamples
  if error[index] > 0.005
    let last_out = time[index]
  end
  let index = index + 1
end
let preset_settle_us = last_out * 1e6

echo "icp_up_ua = $icp_up_ua"
echo "icp_dn_ua = $icp_dn_ua"
echo "window_low_v = $window_low_v"
echo "window_high_v = $window_high_v"
echo "leak_na = $leak_na"
echo "clamp_v = $&clamp_v"
echo "idd_ua = $&idd_ua"
echo "preset_v = $&preset_v"
echo "preset_settle_us = $&preset_settle_us"
.endc

.end
