preset: settling from each rail, hold, own current, EN-high leakage, bias recovery and a supply ramp

* bias, shared by the two pump copies and the two preset copies
VDD vdd 0 {vdd}
IBIAS vdd ibias 5u
VENABLE ensrc 0 pwl(0 0 4u 0 4.002u {vdd})
RENABLE ensrc en 1k
Xbias vdd 0 ibias en vbn vbp vbna nutrec_bias

* pump copies with the filter, one from each rail, UP and DN idle
Xidleb idleb 0 vdd 0 sg13g2_inv_1
Xidle idle idleb vdd 0 sg13g2_inv_1
Xcplo vdd 0 idle idleb idle idleb en vbn vbp vbna vctrllo vfiltlo nutrec_cp
Xlflo vdd vctrllo vfiltlo nutrec_lf
Xcphi vdd 0 idle idleb idle idleb en vbn vbp vbna vctrlhi vfilthi nutrec_cp
Xlfhi vdd vctrlhi vfilthi nutrec_lf
* the top level's wires and the VCO's inputs on VCTRL
CWctrllo vctrllo 0 20f
CWfiltlo vfiltlo 0 7.5f
CWctrlhi vctrlhi 0 20f
CWfilthi vfilthi 0 7.5f
.ic v(vctrllo)=0 v(vfiltlo)=0 v(vctrlhi)={vdd} v(vfilthi)={vdd}

* the preset alone on a supply of its own, for its own current
VPRE vpre 0 {vdd}
Xpre vpre 0 en vbna vctrlpre vfiltpre nutrec_preset
Xlfpre vpre vctrlpre vfiltpre nutrec_lf

* the preset alone with VFILT held near its level, for the current it puts into the filter when off
VHOLD vhold 0 {vdd - 0.3}
Xoff vdd 0 en vbna vctrloff vhold nutrec_preset
Rctrloff vctrloff vhold 80k

* supply ramp with EN low: bias, pump, preset and filter on their own supply and EN
* REF starts at VSS and settles through Rpre's own capacitance (0.9 pF on 4.9 MOhm),
* so EN stays low for 8 us after the ramp.
VRAMP vramp 0 pwl(0 0 1u {vdd})
IBIASRAMP vramp ibiasramp pwl(0 0 1u 5u)
VENRAMP enrampsrc 0 pwl(0 0 9u 0 9.002u {vdd})
RENRAMP enrampsrc enramp 1k
Xbiasramp vramp 0 ibiasramp enramp vbnramp vbpramp vbnaramp nutrec_bias
Xidlebramp idlebramp 0 vramp 0 sg13g2_inv_1
Xidleramp idleramp idlebramp vramp 0 sg13g2_inv_1
Xcpramp vramp 0 idleramp idlebramp idleramp idlebramp enramp vbnramp vbpramp vbnaramp vctrlramp vfiltramp nutrec_cp
Xlframp vramp vctrlramp vfiltramp nutrec_lf
CWctrlramp vctrlramp 0 20f
CWfiltramp vfiltramp 0 7.5f

* EN falling from operation: bias, pump, preset and filter with VCTRL mid-window
VENFALL enfallsrc 0 pwl(0 {vdd} 1u {vdd} 1.002u 0)
RENFALL enfallsrc enfall 1k
Xbiasfall vdd 0 ibiasfall enfall vbnfall vbpfall vbnafall nutrec_bias
IBIASFALL vdd ibiasfall 5u
Xcpfall vdd 0 idle idleb idle idleb enfall vbnfall vbpfall vbnafall vctrlfall vfiltfall nutrec_cp
Xlffall vdd vctrlfall vfiltfall nutrec_lf
CWctrlfall vctrlfall 0 20f
CWfiltfall vfiltfall 0 7.5f
.ic v(vctrlfall)={vdd / 2} v(vfiltfall)={vdd / 2}

* With VBN and VBP off, every device on some of the pump's nodes is off, and at -40 C the
* operating point from a rail failed and fell back to a transient one, which drops the .ic.
* 100 GOhm from every node to ground lets it converge and adds well under 1 nA a node.
.option rshunt=1e11

.control
save v(vdd) v(en) v(enramp) v(vbn) v(vbp) v(vctrllo) v(vfiltlo) v(vctrlhi) v(vfilthi) v(xcplo.xpreset.ref) v(xcphi.xpreset.ref)
+ v(vctrlfall) v(vfiltfall) v(xcpfall.xpreset.ref) v(vramp) v(vctrlramp) v(vfiltramp) v(xcpramp.xpreset.ref) i(vpre) i(vhold)
tran 2n 9.2u 0 2n
rusage traniter tranpoints

* settling: the last instant at which VCTRL or VFILT is more than 10 mV from the preset
let errorlo = max(abs(v(vctrllo) - v(xcplo.xpreset.ref)), abs(v(vfiltlo) - v(xcplo.xpreset.ref)))
let errorhi = max(abs(v(vctrlhi) - v(xcphi.xpreset.ref)), abs(v(vfilthi) - v(xcphi.xpreset.ref)))
let n = length(time)
let lastlo = 0
let lasthi = 0
let index = 0
while index < n
  if time[index] < 4e-6
    if errorlo[index] > 0.01
      let lastlo = time[index]
    end
    if errorhi[index] > 0.01
      let lasthi = time[index]
    end
  end
  let index = index + 1
end
let settle_lo_us = lastlo * 1e6
* after EN falls at 1 us, against the preset at 9 us
meas tran reffall find v(xcpfall.xpreset.ref) at=8.99u
let errorfall = max(abs(v(vctrlfall) - reffall), abs(v(vfiltfall) - reffall))
let lastfall = 1e-6
let index = 0
while index < n
  if time[index] > 1e-6 & errorfall[index] > 0.01
    let lastfall = time[index]
  end
  let index = index + 1
end
let fall_settle_us = (lastfall - 1e-6) * 1e6
let settle_hi_us = lasthi * 1e6

* hold error and levels just before EN rises
meas tran ctrllo find v(vctrllo) at=3.99u
meas tran ctrlhi find v(vctrlhi) at=3.99u
meas tran reflo find v(xcplo.xpreset.ref) at=3.99u
meas tran refhi find v(xcphi.xpreset.ref) at=3.99u
let hold_lo_mv = (ctrllo - reflo) * 1e3
let hold_hi_mv = (ctrlhi - refhi) * 1e3
meas tran supply find v(vdd) at=3.99u
let preset_v = reflo
let preset_drop_v = supply - reflo

* the preset's own current at rest, and with EN high
meas tran ipre avg i(vpre) from=3.5u to=3.99u
meas tran ioff avg i(vpre) from=8.5u to=9.2u
let preset_na = -ipre * 1e9
let preset_off_na = -ioff * 1e9
* current the off preset pushes into the filter (positive into VFILT)
meas tran ileak avg i(vhold) from=8.5u to=9.2u
let leak_na = ileak * 1e9

* supply ramp: VCTRL and VFILT against the preset as EN rises at 9 us
meas tran ctrlramp find v(vctrlramp) at=8.99u
meas tran filtramp find v(vfiltramp) at=8.99u
meas tran refram find v(xcpramp.xpreset.ref) at=8.99u
let ramp_ctrl_mv = (ctrlramp - refram) * 1e3
let ramp_filt_mv = (filtramp - refram) * 1e3

* bias recovery after EN rises: the last instant at which VBN or VBP is more than
* 2% of its swing from its level 1 us later
meas tran vbnend find v(vbn) at=5u
meas tran vbpend find v(vbp) at=5u
let lastvbn = 4e-6
let lastvbp = 4e-6
let index = 0
while index < n
  if time[index] > 4e-6 & time[index] < 5e-6
    if abs(v(vbn)[index] - vbnend) > 0.02 * vbnend
      let lastvbn = time[index]
    end
    if abs(v(vbp)[index] - vbpend) > 0.02 * (supply - vbpend)
      let lastvbp = time[index]
    end
  end
  let index = index + 1
end
let vbn_ns = (lastvbn - 4e-6) * 1e9
let vbp_ns = (lastvbp - 4e-6) * 1e9

echo "settle_lo_us = $&settle_lo_us"
echo "settle_hi_us = $&settle_hi_us"
echo "hold_lo_mv = $&hold_lo_mv"
echo "hold_hi_mv = $&hold_hi_mv"
echo "preset_v = $&preset_v"
echo "preset_drop_v = $&preset_drop_v"
echo "preset_na = $&preset_na"
echo "preset_off_na = $&preset_off_na"
echo "leak_na = $&leak_na"
echo "fall_settle_us = $&fall_settle_us"
echo "ramp_ctrl_mv = $&ramp_ctrl_mv"
echo "ramp_filt_mv = $&ramp_filt_mv"
echo "vbn_ns = $&vbn_ns"
echo "vbp_ns = $&vbp_ns"
wrdata preset_ramp.txt v(vramp) v(enramp) v(vctrlramp) v(vfiltramp) v(xcpramp.xpreset.ref)
.endc
.end
