cmp_ramp: ramp comparator into the latch, delay and offset against common mode

.param cm=0.7 start=1.2 slope=8e6
Vdd vdd 0 {vdd}
Ibias vdd ibias 5u
Xbias vdd 0 ibias en vbn vbp vbna enr nutrec_bias
Ven enset 0 pwl(0 0 5n 0 5.2n {vdd})
Ren enset en 1k

Xcmpbias vdd 0 vbn pa pc vcl nutrec_cmpbias

* ramp through 1 kOhm into the rest of a ramp node (unit capacitors and wiring)
Vramp rampset 0 pwl(0 {start} 40n {start} {40n + (start - cm + 0.1) / slope} {cm - 0.1})
Rramp rampset ramp 1k
Cramp ramp 0 0.4p

Vctl vset 0 {cm}
Rctl vset vctrl 10k
Cctl vctrl vdd 1p

Xcmp vdd 0 ramp vctrl vbn pa pc vcl runa runb tripa nutrec_cmp

* the other comparator's output sets the latch once, so that tripa ends a phase
Vtripb tripbset 0 pwl(0 0 15n 0 15.2n {vdd} 20n {vdd} 20.2n 0)
Rtripb tripbset tripb 1k
Xlatch vdd 0 en tripa tripb ga gb runa runb ck ckb nutrec_srlatch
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
save v(ramp) v(ck)

* common modes from 0.4 V to VDD - 0.05 V in 50 mV steps
let count = floor((supply - 0.05 - 0.4) / 0.05 + 1e-6) + 1
let cms = vector(count) * 0.05 + 0.4
let delays = vector(count) * 0
let offsets = vector(count) * 0
let fastdelay = 0
let slowdelay = 0

* two slopes separate the static offset from the lag:
* delay = lag + offset / slope at 8 mV/ns and at 0.8 mV/ns.
* A common mode at which the latch never flips keeps a delay of 1 s.
let i = 0
while i < count
  let cm = cms[i]
  alterparam cm = $&cm
  alterparam start = $&supply
  alterparam slope = 8e6
  reset
  let stop = 40e-9 + (supply - cm) / 8e6 + 40e-9
  tran 0.1n $&stop
  let cross = -1
  let edge = -1
  meas tran cross when v(ramp)=$&const.cm fall=1
  meas tran edge when v(ck)=$&const.half fall=1
  let const.fastdelay = 1
  if edge > 0
    let const.fastdelay = edge - cross
  end
  setplot const
  destroy all
  let slowstart = cm + 0.04
  alterparam start = $&slowstart
  alterparam slope = 0.8e6
  reset
  tran 0.1n 150n
  let cross = -1
  let edge = -1
  meas tran cross when v(ramp)=$&const.cm fall=1
  meas tran edge when v(ck)=$&const.half fall=1
  let const.slowdelay = 1
  if edge > 0
    let const.slowdelay = edge - cross
  end
  setplot const
  destroy all
  let offset = (slowdelay - fastdelay) / (1 / 0.8e6 - 1 / 8e6)
  let delays[i] = fastdelay
  let offsets[i] = offset
  let dns = fastdelay * 1e9
  let omv = offset * 1e3
  let lag = (fastdelay - offset / 8e6) * 1e9
  echo "common mode $&cm delay_ns $&dns offset_mv $&omv lag_ns $&lag"
  let i = i + 1
end

let window = (cms ge 0.45 - 1e-6) * (cms le supply - 0.1 + 1e-6)
let td_max_ns = vecmax(window * delays) * 1e9
let offset_max_mv = vecmax(window * abs(offsets)) * 1e3
let td_min_ns = vecmin(window * delays + (1 - window)) * 1e9
echo "td_max_ns = $&td_max_ns"
echo "td_min_ns = $&td_min_ns"
echo "offset_max_mv = $&offset_max_mv"
.endc

.end
