params_load: pump sweep, admittance and preset at VCTRL with the extracted VCO, written by model/params.py

.include %{header}
.include %{netlist}
.include %{root}/cells/nutrec_bias.spice
.include %{root}/cells/nutrec_cp.spice
.include %{root}/cells/nutrec_cpcore.spice
.include %{root}/cells/nutrec_vtoi.spice
.include %{root}/cells/nutrec_cpamp.spice
.include %{root}/cells/nutrec_preset.spice
.include %{root}/cells/nutrec_lf.spice

* bias
Vdd vdd 0 {vdd}
Ibias vdd ibias 5u
Xbias vdd 0 ibias en vbn vbp vbna enr nutrec_bias
Venin enin 0 {vdd}
Renin enin en 1k

* pump with EN high, held by its logic drivers
Vupin upin 0 0
Vdnin dnin 0 0
Rupin upin upr 1k
Rdnin dnin dnr 1k
Xupb upb upr vdd 0 sg13g2_inv_1
Xup up upb vdd 0 sg13g2_inv_1
Xdnb dnb dnr vdd 0 sg13g2_inv_1
Xdn dn dnb vdd 0 sg13g2_inv_1
Xcp vdd 0 up upb dn dnb en vbn vbp vbna vctrl vfilt nutrec_cp

* filter, VCO and the top level's wires on VCTRL and VFILT
Xlf vdd vctrl vfilt nutrec_lf
Xvco vdd 0 vctrl vbn en ck ckb nutrec_vco
CWvctrl vctrl 0 20f
CWvfilt vfilt 0 7.5f
Xckload ckload ck vdd 0 sg13g2_buf_2
Cck ck 0 20f
Xckbload ckbload ckb vdd 0 sg13g2_buf_2
Cckb ckb 0 20f

* VCO held in phase A
* A running VCO has no operating point, so VCTRL, both ramps and the latch are
* held at dc through 1 GH and left free in ac. VCTRL's source also takes the
* pump current at dc. The series resistors are raised to 1 TOhm to let go of
* the nodes for the preset.
Vctrlset ctrlset 0 %{level_16m}
Rctrlset ctrlset ctrlhold 1
Lctrlset ctrlhold vctrl 1G
Vrampa rampaset 0 {vdd}
Rrampa rampaset rampahold 1
Lrampa rampahold xvco.rampa 1G
Vrampb rampbset 0 {vdd}
Rrampb rampbset rampbhold 1
Lrampb rampbhold xvco.rampb 1G
Vphase phase 0 {vdd}
Rphase phase phasehold 1
Lphase phasehold %{latch} 1G
Iprobe 0 vctrl dc 0 ac 1

* filter alone
Vfiltset filtset 0 %{level_16m}
Lfiltset filtset fctrl 1G
Xlfalone vdd fctrl ffilt nutrec_lf
Iprobealone 0 fctrl dc 0 ac 1

.control
let supply = %{vdd}
let preset = 0
let preset_filt = 0
let hold = 0
let levels = vector(2)
let levels[0] = %{level_16m}
let levels[1] = %{level_8m}

* pump sweep with the VCO held at the start of ramp A: the current into VCTRL
* with neither request, with UP held and with DN held, clamps and leakage included
alter Vrampa dc = $&supply
alter Vphase dc = $&supply
dc Vctrlset %{sweep_start} %{sweep_stop} %{sweep_step}
wrdata pump_idle.txt i(vctrlset)
alter Vupin dc = $&supply
dc Vctrlset %{sweep_start} %{sweep_stop} %{sweep_step}
wrdata pump_up.txt i(vctrlset)
alter Vupin dc = 0
alter Vdnin dc = $&supply
dc Vctrlset %{sweep_start} %{sweep_stop} %{sweep_step}
wrdata pump_dn.txt i(vctrlset)
alter Vdnin dc = 0
setplot const

* at each level the VCO held with ramp A half-way down, and with ramp A at
* VCTRL and the latch turned to phase B
let k = 0
while k < 4
  let n = floor(k / 2)
  let level = levels[n]
  let ramp = (supply + level) / 2
  let phase = supply
  if k - 2 * n = 1
    let ramp = level
    let phase = 0
  end
  alter Vctrlset dc = $&level
  alter Vfiltset dc = $&level
  alter Vrampa dc = $&ramp
  alter Vphase dc = $&phase
  op
  let held = abs(i(vphase))
  if held > 1e-6
    echo "error: the latch does not keep the held phase ($&held A)"
    quit 1
  end
  let const.hold = max(const.hold, held)
  ac dec 20 1k 20meg
  let y = 1 / v(vctrl)
  let yr = real(y)
  let yi = imag(y)
  if k = 0
    let yalone = 1 / v(fctrl)
    let yalone_r = real(yalone)
    let yalone_i = imag(yalone)
    wrdata filter_alone.txt yalone_r yalone_i
  end
  if k = 0
    wrdata held_mid_16m.txt yr yi
  end
  if k = 1
    wrdata held_cross_16m.txt yr yi
  end
  if k = 2
    wrdata held_mid_8m.txt yr yi
  end
  if k = 3
    wrdata held_cross_8m.txt yr yi
  end
  setplot const
  let k = k + 1
end

* preset: EN low and every node let go
alter Venin dc = 0
alter Rctrlset = 1e12
alter Rrampa = 1e12
alter Rrampb = 1e12
alter Rphase = 1e12
op
let const.preset = v(vctrl)
let const.preset_filt = v(vfilt)
setplot const

let vpreset_v = preset
let vpreset_filt_v = preset_filt
let phase_hold_na = hold * 1e9
echo "vpreset_v = $&vpreset_v"
echo "vpreset_filt_v = $&vpreset_filt_v"
echo "phase_hold_na = $&phase_hold_na"
rusage all
.endc

.end
