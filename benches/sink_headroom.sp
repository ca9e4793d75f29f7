sink_headroom: VCO ramp current against the ramp voltage, VCO held in phase A

Vdd vdd 0 {vdd}
Ibias vdd ibias 5u
Xbias vdd 0 ibias en vbn vbp vbna enr nutrec_bias
Ven en 0 {vdd}

* VCTRL below every ramp voltage swept, so that neither comparator trips
Vctl vctrl 0 0.05
Xvco vdd 0 vctrl vbn en ck ckb nutrec_vco

* ramp A forced and swept, ramp B parked at VDD, latch held in phase A
Vrampa rampaset 0 0.6
Rsense rampaset xvco.rampa 1
Vrampb rampbset 0 {vdd}
Rrampb rampbset xvco.rampb 1
Vphase phase 0 {vdd}
Lphase phase xvco.xlatch.q 1u

.control
let supply = 0
op
let const.supply = v(vdd)
setplot const
let top = supply - 0.1
dc Vrampa 0.05 $&top 0.01
let current = -i(vrampa)
let ramp = v(rampaset)
let n = length(ramp)
let reference = current[n - 1]
let k = n - 1
while (k > 0) and (current[k - 1] > 0.98 * reference)
  let k = k - 1
end
let floor98 = ramp[k]
let k = n - 1
while (k > 0) and (current[k - 1] > 0.9 * reference)
  let k = k - 1
end
let floor90 = ramp[k]
let iref_ua = reference * 1e6
let i_at_045 = current[40] * 1e6
let held = abs(i(vphase)[n - 1]) * 1e9
echo "iref_ua = $&iref_ua"
echo "iref_at_0v45_ua = $&i_at_045"
echo "floor_98pct_v = $&floor98"
echo "floor_90pct_v = $&floor90"
echo "phase_hold_na = $&held"
.endc
.end
