vco_tune: relaxation VCO frequency across the control range

* The drawn VCO's own configuration lists the VCO alone, so the fixture is read
* here. Where the receiver's configuration supplies these cells, signoff keeps
* its own copies and ngspice ignores the second definition.
.include $ROOT/cells/nutrec_bias.spice
.include $ROOT/cells/nutrec_cp.spice
.include $ROOT/cells/nutrec_cpcore.spice
.include $ROOT/cells/nutrec_vtoi.spice
.include $ROOT/cells/nutrec_cpamp.spice
.include $ROOT/cells/nutrec_preset.spice
.include $ROOT/cells/nutrec_lf.spice

* Every step is a power-up with VCTRL set relative to VDD. EN rises at 100 ns
* and the period is taken from 300 ns on, because VBN is gated by EN and the
* VCO runs two short periods while it recovers. In the last step (VCTRL at
* VDD) EN follows the supply from t = 0 instead, which is the start-up case of
* the loop filter.
Vdd vdd 0 pwl(0 0 50n {vdd})
Vlevel level 0 {vdd}
Rlevel level 0 1meg
Ibias vdd ibias pwl(0 0 50n 5u)
Xbias vdd 0 ibias en vbn vbp vbna enr nutrec_bias
Ven ensrc 0 pwl(0 0 100n 0 100.2n {vdd})
Ren ensrc en 1k

* filter side of VCTRL: 10 kOhm from the bench source, C2 to VDD
Vctl vset vdd dc 0
Rctl vset vctrl 10k
Cctl vctrl vdd 1p

Xvco vdd 0 vctrl vbn en ck ckb nutrec_vco

* pump on its own steady supply, bias and filter node, held by a bench source,
* for its compliance window; the operating points below then see the full
* supply, not the ramp at t = 0
* The pump is left out of the transients, where it would double the devices
* to evaluate, and is read in after them by alterparam and reset.
.param pump = 0
.if (pump == 1)
Vddp vddp 0 {vdd}
Ibiasp vddp ibiasp 5u
Xbiasp vddp 0 ibiasp enpump vbnp vbpp vbnap enrp nutrec_bias
Renpump vddp enpump 1k
Vupin upin 0 0
Vdnin dnin 0 0
Rupin upin upr 1k
Rdnin dnin dnr 1k
Xupb upb upr vddp 0 sg13g2_inv_1
Xup up upb vddp 0 sg13g2_inv_1
Xdnb dnb dnr vddp 0 sg13g2_inv_1
Xdn dn dnb vddp 0 sg13g2_inv_1
Xcp vddp 0 up upb dn dnb enpump vbnp vbpp vbnap pctrl pfilt nutrec_cp
Xlf vddp pctrl pfilt nutrec_lf
Vpump pctrl 0 0.7
.endif

* clock loads
Xckload ckload ck vdd 0 sg13g2_buf_2
Cck ck 0 20f
Xckbload ckbload ckb vdd 0 sg13g2_buf_2
Cckb ckb 0 20f

.control
let supply = 0
op
let const.supply = v(level)
setplot const
let half = supply / 2
save v(ck)

* comparator and latch delay allowed per crossing: 4 ns at the typical supply, 6 ns at the others
let budget = 6e-9
if (supply > 1.15) and (supply < 1.25)
  let budget = 4e-9
end

* fine steps at both ends of the range, where the floors and tops are found,
* and 0.1 V steps between them
let grid = vector(60) * 0
let count = 0
let level = 0.3
while level < 0.5 + 1e-6
  let grid[count] = level
  let count = count + 1
  let level = level + 0.025
end
let level = 0.6
while level < supply - 0.2 - 0.05
  let grid[count] = level
  let count = count + 1
  let level = level + 0.1
end
let level = supply - 0.2
while level < supply - 1e-6
  let grid[count] = level
  let count = count + 1
  let level = level + 0.02
end
let grid[count] = supply
let count = count + 1
let vc = grid[0, count - 1]
let period = vector(count) * 0

* one period from the first rising edge after 300 ns; each period found bounds
* the next run length. The last step runs for 1 us before its period is
* taken, so it shows the VCO still toggling.
let estimate = 320e-9 * (supply - 0.3) + 25e-9
let i = 0
while i < count
  let offset = vc[i] - supply
  alter Vctl dc = $&offset
  let settle = 300e-9
  if i = count - 1
    let settle = 1e-6
    alter @Ven[pwl] = [ 0 0 50n $&supply ]
  end
  let stop = settle + 2.1 * estimate
  tran 0.2n $&stop
  let ta = -1
  let tb = -1
  meas tran ta when v(ck)=$&const.half rise=1 td=$&const.settle
  meas tran tb when v(ck)=$&const.half rise=2 td=$&const.settle
  if ta > 0
    if tb > ta
      let const.period[const.i] = tb - ta
      let const.estimate = 1.1 * (tb - ta) + 5e-9
    end
  end
  setplot const
  destroy all
  let i = i + 1
end

* straight-line fit of period against VDD - VCTRL over the planned window
let x = supply - vc
let inside = (vc ge 0.45 - 1e-6) * (vc le supply - 0.12 + 1e-6) * (period gt 0)
let n = mean(inside) * count
if n < 3
  echo "error: the VCO does not oscillate inside the planned VCTRL window"
  let failed = no_such_vector
  quit 1
end
let sx = mean(inside * x) * count
let sy = mean(inside * period) * count
let sxx = mean(inside * x * x) * count
let sxy = mean(inside * x * period) * count
let t0 = (n * sxy - sx * sy) / (n * sxx - sx * sx)
let intercept = (sy - t0 * sx) / n
let tdfit = intercept / 2

* A step works when it oscillates and its own delay, (T - T0 (VDD - VCTRL)) / 2,
* is within budget and within 1.5 ns of the fitted delay. The working range is
* the run of such steps around 0.7 V over which the frequency rises
* monotonically with VCTRL. The second test rejects the fast free-running
* toggle of the latch once both comparators read crossed.
let freq = period * 0
let td = period * 0 + 1
let k = 0
while k < count
  if period[k] > 0
    let freq[k] = 1 / period[k]
    let td[k] = (period[k] - t0 * x[k]) / 2
  end
  let vk = vc[k]
  let fk = freq[k] / 1e6
  let tk = td[k] * 1e9
  echo "step vctrl $&vk f_mhz $&fk td_ns $&tk"
  let k = k + 1
end
let seed = 0
let k = 0
while k < count
  if abs(vc[k] - 0.7) < 1e-6
    let seed = k
  end
  let k = k + 1
end
if (period[seed] le 0) or (td[seed] gt budget) or (abs(td[seed] - tdfit) gt 1.5e-9)
  echo "error: the VCO does not work at VCTRL = 0.7 V"
  let failed = no_such_vector
  quit 1
end
let low = seed
let going = 1
while going
  let going = 0
  if low > 0
    let j = low - 1
    if (period[j] gt 0) and (td[j] le budget) and (abs(td[j] - tdfit) le 1.5e-9) and (freq[j] lt freq[low])
      let low = j
      let going = 1
    end
  end
end
let high = seed
let going = 1
while going
  let going = 0
  if high < count - 1
    let j = high + 1
    if (period[j] gt 0) and (td[j] le budget) and (abs(td[j] - tdfit) le 1.5e-9) and (freq[j] gt freq[high])
      let high = j
      let going = 1
    end
  end
end

* pump current with UP held and with DN held at each step, against its law
* through the window's middle, Icp in proportion to VDD - VCTRL; the pump's
* floor and top bound the run of steps within 10% of the law
alterparam pump = 1
reset
save i(vpump)
let iup = vector(count) * 0
let idn = vector(count) * 0
alter Vupin dc = $&supply
let i = 0
while i < count
  let level = vc[i]
  alter Vpump dc = $&level
  op
  let const.iup[const.i] = i(vpump)
  setplot const
  destroy all
  let i = i + 1
end
alter Vupin dc = 0
alter Vdnin dc = $&supply
let i = 0
while i < count
  let level = vc[i]
  alter Vpump dc = $&level
  op
  let const.idn[const.i] = -i(vpump)
  setplot const
  destroy all
  let i = i + 1
end
alter Vdnin dc = 0
let centre = (0.45 + supply - 0.12) / 2
let middle = 0
let k = 0
while k < count
  if abs(vc[k] - centre) < abs(vc[middle] - centre)
    let middle = k
  end
  let k = k + 1
end
let upmid = iup[middle]
let dnmid = idn[middle]
let k = 0
while k < count
  let vk = vc[k]
  let uk = iup[k] * 1e6
  let dk = idn[k] * 1e6
  echo "pump vctrl $&vk up_ua $&uk dn_ua $&dk"
  let k = k + 1
end
let pumplow = middle
let going = 1
while going
  let going = 0
  if pumplow > 0
    let j = pumplow - 1
    let law = (supply - vc[j]) / (supply - vc[middle])
    if (abs(iup[j] / (upmid * law) - 1) le 0.1) and (abs(idn[j] / (dnmid * law) - 1) le 0.1)
      let pumplow = j
      let going = 1
    end
  end
end
let pumphigh = middle
let going = 1
while going
  let going = 0
  if pumphigh < count - 1
    let j = pumphigh + 1
    let law = (supply - vc[j]) / (supply - vc[middle])
    if (abs(iup[j] / (upmid * law) - 1) le 0.1) and (abs(idn[j] / (dnmid * law) - 1) le 0.1)
      let pumphigh = j
      let going = 1
    end
  end
end
let cmp_floor_v = vc[low]
let cmp_top_v = vc[high]
let pump_floor_v = vc[pumplow]
let pump_top_v = vc[pumphigh]
let icp_up_ua = upmid * 1e6
let icp_dn_ua = dnmid * 1e6
if pumplow > low
  let low = pumplow
end
if pumphigh < high
  let high = pumphigh
end

if period[count - 1] le 0
  echo "error: the VCO stops with VCTRL at VDD"
  let failed = no_such_vector
  quit 1
end

let fmin_mhz = freq[low] / 1e6
let fmax_mhz = freq[high] / 1e6
let f_at_vdd_mhz = freq[count - 1] / 1e6
let t0_ns_per_v = t0 * 1e9
let td_ns = tdfit * 1e9
echo "fmin_mhz = $&fmin_mhz"
echo "fmax_mhz = $&fmax_mhz"
echo "cmp_floor_v = $&cmp_floor_v"
echo "cmp_top_v = $&cmp_top_v"
echo "pump_floor_v = $&pump_floor_v"
echo "pump_top_v = $&pump_top_v"
echo "icp_up_ua = $&icp_up_ua"
echo "icp_dn_ua = $&icp_dn_ua"
echo "f_at_vdd_mhz = $&f_at_vdd_mhz"
echo "t0_ns_per_v = $&t0_ns_per_v"
echo "td_ns = $&td_ns"
.endc

.end
