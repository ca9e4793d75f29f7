vctrl_load: admittance at VCTRL of the loop filter with the pump and the VCO attached

* benches/blocks.toml has no entry for the VCO, so its schematic is included here
.include $ROOT/cells/nutrec_vco.spice

* VCTRL for 16 MHz and 8 MHz, which vco_tune puts 0.21 to 0.26 V and
* 0.44 to 0.54 V below VDD over the corners
.param v16 = {vdd - 0.22}
.param v8 = {vdd - 0.47}

* bias
Vdd vdd 0 {vdd}
Ibias vdd ibias 5u
Xbias vdd 0 ibias en vbn vbp vbna enr nutrec_bias
Venin enin 0 {vdd}
Renin enin en 1k

* pump with EN high and no pulse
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
* held at dc through 1 GH and left free in ac. The phase source must carry
* leakage only (19 nA at ff), which shows that the latch would keep the held
* state. Held against the latch it carries about 150 uA.
Vlevel8 level8 0 {v8}
Vctrlset ctrlset 0 {v16}
Lctrlset ctrlset vctrl 1G
Vrampa rampaset 0 {(vdd + v16) / 2}
Lrampa rampaset xvco.rampa 1G
Vrampb rampbset 0 {vdd}
Lrampb rampbset xvco.rampb 1G
Vphase phase 0 {vdd}
Lphase phase xvco.xlatch.q 1G
Iprobe 0 vctrl dc 0 ac 1

* filter alone, for the load
Vfiltset filtset 0 {v16}
Lfiltset filtset fctrl 1G
Xlfalone vdd fctrl ffilt nutrec_lf
Iprobealone 0 fctrl dc 0 ac 1

.control
let supply = 0
let level16 = 0
let level8 = 0
let hold = 0
op
let const.supply = v(vdd)
let const.level16 = v(ctrlset)
let const.level8 = v(level8)
setplot const

* ramp A half-way down, then at the crossing with the latch turned to phase B,
* at each level
let k = 0
while k < 4
  let level = level16
  if k > 1
    let level = level8
  end
  let ramp = (supply + level) / 2
  let phase = supply
  if k - 2 * floor(k / 2) = 1
    let ramp = level
    let phase = 0
  end
  alter Vctrlset dc = $&level
  alter Vrampa dc = $&ramp
  alter Vphase dc = $&phase
  op
  let held = abs(i(vphase))
  if held > 1e-6
    echo "error: the latch does not keep the held phase ($&held A)"
    let failed = no_such_vector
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
let phase_hold_na = hold * 1e9
echo "phase_hold_na = $&phase_hold_na"
.endc

.end
