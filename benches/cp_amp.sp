cp_amp: loop gains of the pump's dump amplifier and V-to-I, as loaded in the pump

* bias
Vbias vdd_bias 0 {vdd}
Ibias vdd_bias ibias 5u
Xbias vdd_bias 0 ibias vdd_bias vbn vbp vbna enr nutrec_bias

* logic drivers, UP and DN low
Vlogic vdd_logic 0 {vdd}
Xupb upb 0 vdd_logic 0 sg13g2_inv_1
Xup up upb vdd_logic 0 sg13g2_inv_1
Xdnb dnb 0 vdd_logic 0 sg13g2_inv_1
Xdn dn dnb vdd_logic 0 sg13g2_inv_1

* the pump's two halves as nutrec_cp joins them, EN high, VCTRL driven
* The preset is left out: with EN high it loads VCTRL alone, which the source drives.
Vcp vdd_cp 0 {vdd}
Xcore vdd_cp 0 up upb dn dnb vdd_cp vbn vbp vctrl vctrl dump pbias nutrec_cpcore
Xamp vdd_cp 0 vbn vbp pbias vctrl inn dump nutrec_cpamp
Vin vctrl 0 dc 0.45 ac 0

* loop break at the amplifier's feedback input
Lbreak dump inn 1G
Cbreak inn drive 1
Vdrive drive 0 dc 0 ac 1

* Newton starts from these levels: from zero the bias diodes leave IBIAS singular, and
* at ss the operating point fell back to a transient one that left the amplifier railed.
.nodeset v(ibias)=0.35 v(vbna)=0.35 v(vbn)=0.35 v(vbp)={vdd - 0.5} v(pbias)={vdd - 0.5}
.nodeset v(xcore.gate)=0.5 v(xcore.xvtoi.sense)=0.45 v(xamp.drive)=0.4 v(dump)=0.45 v(inn)=0.45

.control
op
let supply = v(vdd_cp)
let level = supply - 0.12
set top = "$&level"
let level = supply - 0.22
set rate16 = "$&level"

* V-to-I, with the amplifier's loop closed
* The V-to-I's loop closes inside nutrec_vtoi and its input is the loop's reference,
* so its loop gain comes from the follower's response H as H / (1 - H). Against a
* break in a copy of the cell this reads 1 to 4 degrees low.
alter lbreak = 1p
alter cbreak = 1e-18
alter Vdrive ac = 0
alter Vin ac = 1
alter Vin dc = 0.45
ac dec 20 10 1g
let sense = v(xcore.xvtoi.sense) / v(vctrl)
let loop = sense / (1 - sense)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac vtoi_phase_low find loop_deg when loop_db=0
let value = 180 + vtoi_phase_low
set vtoi_pm_low = "$&value"
alter Vin dc = $rate16
ac dec 20 10 1g
let sense = v(xcore.xvtoi.sense) / v(vctrl)
let loop = sense / (1 - sense)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac vtoi_phase_16m find loop_deg when loop_db=0
let value = 180 + vtoi_phase_16m
set vtoi_pm_16m = "$&value"
alter Vin dc = $top
ac dec 20 10 1g
let sense = v(xcore.xvtoi.sense) / v(vctrl)
let loop = sense / (1 - sense)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac vtoi_phase_high find loop_deg when loop_db=0
let value = 180 + vtoi_phase_high
set vtoi_pm_high = "$&value"

* amplifier, broken, at the bottom and top of the VCTRL window
alter lbreak = 1G
alter cbreak = 1
alter Vin ac = 0
alter Vdrive ac = 1
alter Vin dc = 0.45
ac dec 20 10 1g
let loop = -v(dump) / v(inn)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac ugf_low when loop_db=0
meas ac phase_low find loop_deg when loop_db=0
meas ac gain_low find loop_db at=10
let value = 180 + phase_low
set pm_low = "$&value"
set ugf_low = "$&ugf_low"
set gain_low = "$&gain_low"
alter Vin dc = $top
ac dec 20 10 1g
let loop = -v(dump) / v(inn)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac ugf_high when loop_db=0
meas ac phase_high find loop_deg when loop_db=0
meas ac gain_high find loop_db at=10

let pm_low_deg = $pm_low
let pm_high_deg = 180 + phase_high
let pm_deg = min(pm_low_deg, pm_high_deg)
let ugf_mhz = min($ugf_low, ugf_high) / 1e6
let dc_gain_db = min($gain_low, gain_high)
let vtoi_pm_low_deg = $vtoi_pm_low
let vtoi_pm_16m_deg = $vtoi_pm_16m
let vtoi_pm_high_deg = $vtoi_pm_high
let vtoi_pm_deg = min(min(vtoi_pm_low_deg, vtoi_pm_16m_deg), vtoi_pm_high_deg)
echo "pm_deg = $&pm_deg"
echo "pm_low_deg = $&pm_low_deg"
echo "pm_high_deg = $&pm_high_deg"
echo "ugf_mhz = $&ugf_mhz"
echo "dc_gain_db = $&dc_gain_db"
echo "vtoi_pm_deg = $&vtoi_pm_deg"
echo "vtoi_pm_low_deg = $&vtoi_pm_low_deg"
echo "vtoi_pm_16m_deg = $&vtoi_pm_16m_deg"
echo "vtoi_pm_high_deg = $&vtoi_pm_high_deg"
.endc

.end
