cp_ceiling: pump held at UP from VCTRL at VDD, as at power-up with EN high

* bias, EN high
Vdd vdd 0 {vdd}
Ibias vdd ibias 5u
Xbias vdd 0 ibias vdd vbn vbp vbna enr nutrec_bias

* UP held, DN low
Vupin upin 0 dc {vdd}
Rupin upin upr 1k
Xupb upb upr vdd 0 sg13g2_inv_1
Xup up upb vdd 0 sg13g2_inv_1
Xdnb dnb 0 vdd 0 sg13g2_inv_1
Xdn dn dnb vdd 0 sg13g2_inv_1

* pump and filter, starting at VDD
Xcp vdd 0 up upb dn dnb vdd vbn vbp vbna vctrl vfilt nutrec_cp
Xlf vdd vctrl vfilt nutrec_lf
.ic v(vctrl)={vdd} v(vfilt)={vdd}

* hold source, let go during the transient
Vhold hold 0 {vdd}
Rhold vctrl hold 1e12

.control
tran 20n 12u
meas tran ceiling_v avg v(vctrl) from=11u to=12u
let ceiling_below_vdd_mv = (v(vdd)[length(time) - 1] - ceiling_v) * 1000
echo "ceiling_v = $&ceiling_v"
echo "ceiling_below_vdd_mv = $&ceiling_below_vdd_mv"

* pump current at that level, from the held and idle currents of the hold source
let level = ceiling_v
set level = "$&level"
alter rhold = 1
alter vhold dc = $level
op
let held = i(vhold)
set held = "$&held"
alter vupin dc = 0
op
let ceiling_ua = ($held - i(vhold)) * 1e6

echo "ceiling_ua = $&ceiling_ua"
.endc

.end
