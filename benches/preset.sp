preset: settling from each rail and from operation, hold, own current, EN-high leakage, bias recovery, run enable and a supply ramp

* Every copy powers up with the supply ramp from 0, so no operating point is needed. The
* filters are held at their starting levels through bench switches until 5 us, when the
* reference has long settled, and then let go.
VDD vdd 0 pwl(0 0 1u {vdd})
VRELEASE release 0 pwl(0 1 5u 1 5.001u 0)
.model hold sw vt=0.5 vh=0.1 ron=1 roff=1e16

* standby throughout, EN rising at 9 us: bias, and pump copies from each rail with UP and DN idle
IBIAS vdd ibias pwl(0 0 1u 5u)
VENABLE ensrc 0 pwl(0 0 9u 0 9.002u {vdd})
RENABLE ensrc en 1k
Xbias vdd 0 ibias en vbn vbp vbna enr nutrec_bias
Xidleb idleb 0 vdd 0 sg13g2_inv_1
Xidle idle idleb vdd 0 sg13g2_inv_1
Xcplo vdd 0 idle idleb idle idleb enr vbn vbp vbna vctrllo vfiltlo nutrec_cp
Xlflo vdd vctrllo vfiltlo nutrec_lf
Xcphi vdd 0 idle idleb idle idleb enr vbn vbp vbna vctrlhi vfilthi nutrec_cp
Xlfhi vdd vctrlhi vfilthi nutrec_lf
* the top level's wires and the VCO's inputs on VCTRL
CWctrllo vctrllo 0 20f
CWfiltlo vfiltlo 0 7.5f
CWctrlhi vctrlhi 0 20f
CWfilthi vfilthi 0 7.5f
CWenr enr 0 22.5f
VLO lo 0 0
VHI hi 0 pwl(0 0 1u {vdd})
SCTRLLO vctrllo lo release 0 hold
SFILTLO vfiltlo lo release 0 hold
SCTRLHI vctrlhi hi release 0 hold
SFILTHI vfilthi hi release 0 hold

* in operation until EN falls at 5 us: the filter at the 16 Mbit/s point, the floor and the ceiling
VENFALL enfallsrc 0 pwl(0 0 1u {vdd} 5u {vdd} 5.002u 0)
RENFALL enfallsrc enfall 1k
IBIASFALL vdd ibiasfall pwl(0 0 1u 5u)
Xbiasfall vdd 0 ibiasfall enfall vbnfall vbpfall vbnafall enrfall nutrec_bias
CWenrfall enrfall 0 22.5f
Xcpmid vdd 0 idle idleb idle idleb enrfall vbnfall vbpfall vbnafall vctrlmid vfiltmid nutrec_cp
Xlfmid vdd vctrlmid vfiltmid nutrec_lf
Xcpfloor vdd 0 idle idleb idle idleb enrfall vbnfall vbpfall vbnafall vctrlfloor vfiltfloor nutrec_cp
Xlffloor vdd vctrlfloor vfiltfloor nutrec_lf
Xcpceil vdd 0 idle idleb idle idleb enrfall vbnfall vbpfall vbnafall vctrlceil vfiltceil nutrec_cp
Xlfceil vdd vctrlceil vfiltceil nutrec_lf
CWctrlmid vctrlmid 0 20f
CWfiltmid vfiltmid 0 7.5f
CWctrlfloor vctrlfloor 0 20f
CWfiltfloor vfiltfloor 0 7.5f
CWctrlceil vctrlceil 0 20f
CWfiltceil vfiltceil 0 7.5f
VMID mid 0 pwl(0 0 1u {vdd - 0.21})
VFLOOR floor 0 pwl(0 0 1u 0.33)
VCEIL ceil 0 pwl(0 0 1u {vdd - 0.1})
SCTRLMID vctrlmid mid release 0 hold
SFILTMID vfiltmid mid release 0 hold
SCTRLFLOOR vctrlfloor floor release 0 hold
SFILTFLOOR vfiltfloor floor release 0 hold
SCTRLCEIL vctrlceil ceil release 0 hold
SFILTCEIL vfiltceil ceil release 0 hold

* the preset alone on a supply of its own, for its own current with EN low and high
VPRE vpre 0 pwl(0 0 1u {vdd})
Xpre vpre 0 enr vbna vctrlpre vfiltpre nutrec_preset
Xlfpre vpre vctrlpre vfiltpre nutrec_lf

* the preset alone with EN high and VFILT held at the ceiling, the 16 Mbit/s point and the floor,
* for the current it puts into the filter in operation
VHOLD vhold 0 pwl(0 0 1u {vdd - 0.1} 6u {vdd - 0.1} 6.01u {vdd - 0.21} 7.5u {vdd - 0.21} 7.51u 0.35)
Xoff vdd 0 vdd vbna vctrloff vhold nutrec_preset
Rctrloff vctrloff vhold 80k

* the supply ramp with EN low and the filter let go: bias, pump, preset and filter on their own
IBIASRAMP vdd ibiasramp pwl(0 0 1u 5u)
Xbiasramp vdd 0 ibiasramp 0 vbnramp vbpramp vbnaramp enrramp nutrec_bias
Xcpramp vdd 0 idle idleb idle idleb enrramp vbnramp vbpramp vbnaramp vctrlramp vfiltramp nutrec_cp
Xlframp vdd vctrlramp vfiltramp nutrec_lf
CWctrlramp vctrlramp 0 20f
CWfiltramp vfiltramp 0 7.5f

.control
save v(vdd) v(en) v(enr) v(vbn) v(vbp) v(enfall) v(enrfall)
+ v(vctrllo) v(vfiltlo) v(vctrlhi) v(vfilthi) v(xcplo.xpreset.ref) v(xcphi.xpreset.ref)
+ v(vctrlmid) v(vfiltmid) v(vctrlfloor) v(vfiltfloor) v(vctrlceil) v(vfiltceil) v(xcpmid.xpreset.ref)
+ v(vctrlramp) v(vfiltramp) v(xcpramp.xpreset.ref) i(vpre) i(vhold)
tran 2n 10u 0 2n
rusage traniter tranpoints
let n = length(time)
meas tran supply find v(vdd) at=4.9u

* settling: the last instant after 5 us at which VCTRL or VFILT is more than 10 mV from the
* preset level, the reference just before EN rises (from a rail) or at the end (from operation)
meas tran reflo find v(xcplo.xpreset.ref) at=8.99u
meas tran refhi find v(xcphi.xpreset.ref) at=8.99u
meas tran reffall find v(xcpmid.xpreset.ref) at=9.99u
meas tran refram find v(xcpramp.xpreset.ref) at=9.99u
let errorlo = max(abs(v(vctrllo) - reflo), abs(v(vfiltlo) - reflo))
let errorhi = max(abs(v(vctrlhi) - refhi), abs(v(vfilthi) - refhi))
let errormid = max(abs(v(vctrlmid) - reffall), abs(v(vfiltmid) - reffall))
let errorfloor = max(abs(v(vctrlfloor) - reffall), abs(v(vfiltfloor) - reffall))
let errorceil = max(abs(v(vctrlceil) - reffall), abs(v(vfiltceil) - reffall))
let errorramp = max(abs(v(vctrlramp) - refram), abs(v(vfiltramp) - refram))
let lastlo = 5e-6
let lasthi = 5e-6
let lastmid = 5e-6
let lastfloor = 5e-6
let lastceil = 5e-6
let lastramp = 1e-6
let index = 0
while index < n
  if time[index] > 5e-6 & time[index] < 9e-6
    if errorlo[index] > 0.01
      let lastlo = time[index]
    end
    if errorhi[index] > 0.01
      let lasthi = time[index]
    end
  end
  if time[index] > 5e-6
    if errormid[index] > 0.01
      let lastmid = time[index]
    end
    if errorfloor[index] > 0.01
      let lastfloor = time[index]
    end
    if errorceil[index] > 0.01
      let lastceil = time[index]
    end
  end
  if time[index] > 1e-6 & errorramp[index] > 0.01
    let lastramp = time[index]
  end
  let index = index + 1
end
let settle_lo_us = (lastlo - 5e-6) * 1e6
let settle_hi_us = (lasthi - 5e-6) * 1e6
let fall_mid_us = (lastmid - 5e-6) * 1e6
let fall_floor_us = (lastfloor - 5e-6) * 1e6
let fall_ceil_us = (lastceil - 5e-6) * 1e6
let settle_us = max(max(settle_lo_us, settle_hi_us), max(max(fall_mid_us, fall_floor_us), fall_ceil_us))
* time after the supply is up until VCTRL and VFILT are within 10 mV
let ramp_us = (lastramp - 1e-6) * 1e6

* hold error and levels just before EN rises
meas tran ctrllo find v(vctrllo) at=8.99u
meas tran ctrlhi find v(vctrlhi) at=8.99u
let hold_lo_mv = (ctrllo - reflo) * 1e3
let hold_hi_mv = (ctrlhi - refhi) * 1e3
let hold_mv = max(abs(hold_lo_mv), abs(hold_hi_mv))
let preset_v = reflo
let preset_drop_v = supply - reflo

* the preset's own current at rest with EN low, and biased with EN high
meas tran ipre avg i(vpre) from=8.5u to=8.99u
meas tran ion avg i(vpre) from=9.5u to=10u
let preset_na = -ipre * 1e9
let preset_on_na = -ion * 1e9
* current the preset pushes into VFILT with EN high (positive into VFILT)
meas tran ileakceil avg i(vhold) from=5.4u to=6u
meas tran ileakmid avg i(vhold) from=6.9u to=7.5u
meas tran ileakfloor avg i(vhold) from=9.4u to=10u
let leak_ceil_na = ileakceil * 1e9
let leak_mid_na = ileakmid * 1e9
let leak_floor_na = ileakfloor * 1e9
let leak_na = max(max(abs(leak_ceil_na), abs(leak_mid_na)), abs(leak_floor_na))

* run enable: ENR after EN rises at 9 us and after EN falls at 5 us
let tenr = 0
let tenrfall = 0
let index = 0
while index < n
  if tenr = 0 & time[index] > 9e-6 & v(enr)[index] > supply / 2
    let tenr = time[index]
  end
  if tenrfall = 0 & time[index] > 5e-6 & v(enrfall)[index] < supply / 2
    let tenrfall = time[index]
  end
  let index = index + 1
end
let enr_ns = (tenr - 9e-6) * 1e9
let enr_fall_ns = (tenrfall - 5.001e-6) * 1e9

* bias at ENR: VBN and VBP against their levels at the end, in % of their swing from standby
meas tran vbnend find v(vbn) at=9.99u
meas tran vbpend find v(vbp) at=9.99u
let vbnenr = 0
let vbpenr = 0
let index = 0
while index < n
  if time[index] <= tenr
    let vbnenr = v(vbn)[index]
    let vbpenr = v(vbp)[index]
  end
  let index = index + 1
end
let vbn_enr_pct = (vbnenr - vbnend) / vbnend * 100
let vbp_enr_pct = (vbpend - vbpenr) / (supply - vbpend) * 100

echo "settle_lo_us = $&settle_lo_us"
echo "settle_hi_us = $&settle_hi_us"
echo "fall_mid_us = $&fall_mid_us"
echo "fall_floor_us = $&fall_floor_us"
echo "fall_ceil_us = $&fall_ceil_us"
echo "settle_us = $&settle_us"
echo "ramp_us = $&ramp_us"
echo "hold_lo_mv = $&hold_lo_mv"
echo "hold_hi_mv = $&hold_hi_mv"
echo "hold_mv = $&hold_mv"
echo "preset_v = $&preset_v"
echo "preset_drop_v = $&preset_drop_v"
echo "preset_na = $&preset_na"
echo "preset_on_na = $&preset_on_na"
echo "leak_ceil_na = $&leak_ceil_na"
echo "leak_mid_na = $&leak_mid_na"
echo "leak_floor_na = $&leak_floor_na"
echo "leak_na = $&leak_na"
echo "enr_ns = $&enr_ns"
echo "enr_fall_ns = $&enr_fall_ns"
echo "vbn_enr_pct = $&vbn_enr_pct"
echo "vbp_enr_pct = $&vbp_enr_pct"
.endc
.end
