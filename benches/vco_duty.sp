vco_duty: half-period difference of the relaxation VCO at 16 MHz

Vdd vdd 0 {vdd}
Ibias vdd ibias 5u
* bias pad
Cibias ibias 0 0.2p
Xbias vdd 0 ibias en vbn vbp vbna enr nutrec_bias
Ven enset 0 pwl(0 0 20n 0 20.2n {vdd})
Ren enset en 1k

.param vctl = 0.9
Vctl vset 0 dc {vctl}
Rctl vset vctrl 10k
Cctl vctrl vdd 1p

* own supply for the VCO, to read its power
Vddvco vddvco 0 {vdd}
Xvco vddvco 0 vctrl vbn en ck ckb nutrec_vco

Xckload ckload ck vdd 0 sg13g2_buf_2
Cck ck 0 20f
Xckbload ckbload ckb vdd 0 sg13g2_buf_2
Cckb ckb 0 20f

.control
let supply = 0
op
let const.supply = v(vdd)
setplot const
let half = supply / 2
let target = 62.5e-9
save v(ck) i(Vddvco)

* secant search on VCTRL from two settings near 16 MHz; the period is nearly
* linear in VCTRL, so two or three more runs reach the target within 10 ps
* Periods are read from 300 ns on, because the bias that EN gates recovers over
* about 100 ns after EN rises at 20 ns.
let setting = vector(10) * 0
let period = vector(10) * 0
let setting[0] = supply - 0.3
let setting[1] = supply - 0.2
let found = -1
let i = 0
while (i < 10) and (found < 0)
  let level = setting[i]
  alterparam vctl = $&level
  reset
  tran 0.2n 500n
  let ta = -1
  let tb = -1
  meas tran ta when v(ck)=$&const.half rise=1 td=300n
  meas tran tb when v(ck)=$&const.half rise=2 td=300n
  if ta > 0
    if tb > ta
      let const.period[const.i] = tb - ta
    end
  end
  setplot const
  destroy all
  if period[i] le 0
    echo "error: the VCO does not run at VCTRL = $&level V"
    let failed = no_such_vector
    quit 1
  end
  if abs(period[i] - target) < 10e-12
    let found = i
  end
  if (found < 0) and (i > 0) and (i < 9)
    let slope = (period[i] - period[i - 1]) / (setting[i] - setting[i - 1])
    if abs(slope) < 1e-9
      echo "error: the period does not move with VCTRL"
      let failed = no_such_vector
      quit 1
    end
    let next = setting[i] + (target - period[i]) / slope
    if next < 0.45
      let next = 0.45
    end
    if next > supply - 0.05
      let next = supply - 0.05
    end
    let k = i + 1
    let setting[k] = next
  end
  let i = i + 1
end
if found < 0
  echo "error: no VCTRL within reach gives 16 MHz"
  let failed = no_such_vector
  quit 1
end

* four periods from the second rising edge after 300 ns
let vctrl_16m_v = setting[found]
alterparam vctl = $&vctrl_16m_v
reset
tran 0.2n 720n
meas tran r2 when v(ck)=$&const.half rise=2 td=300n
meas tran f2 when v(ck)=$&const.half fall=1 td=$&r2
meas tran r3 when v(ck)=$&const.half rise=3 td=300n
meas tran f3 when v(ck)=$&const.half fall=1 td=$&r3
meas tran r4 when v(ck)=$&const.half rise=4 td=300n
meas tran f4 when v(ck)=$&const.half fall=1 td=$&r4
meas tran r5 when v(ck)=$&const.half rise=5 td=300n
meas tran f5 when v(ck)=$&const.half fall=1 td=$&r5
meas tran r6 when v(ck)=$&const.half rise=6 td=300n
let high_time = (f2 - r2) + (f3 - r3) + (f4 - r4) + (f5 - r5)
let total = r6 - r2
let low_time = total - high_time
let half_diff_pct = 100 * (high_time - low_time) / total
let f_16m_mhz = 4 / total / 1e6
meas tran vco_current avg i(Vddvco) from=$&r2 to=$&r6
let vco_power_uw = -vco_current * const.supply * 1e6
let vctrl_16m_v = const.vctrl_16m_v
echo "vctrl_16m_v = $&vctrl_16m_v"
echo "f_16m_mhz = $&f_16m_mhz"
echo "half_diff_pct = $&half_diff_pct"
echo "vco_power_uw = $&vco_power_uw"
.endc

.end
