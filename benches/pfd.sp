phase-frequency detector widths and linearity through zero

.param symbol = 62.5n
.param t0 = 100n
.param edge = 0.2n
.param high = 20n

* supply ramp from zero, so no operating point of the flip-flops is needed
Vdd vdd 0 PWL(0 0 10n {vdd})
Vhalf half 0 {vdd/2}

Ven en_drive 0 PWL(0 0 40n 0 {40n+edge} {vdd})
Ren en_drive en 1k

* recovered clock, one rising edge a symbol
Vck ck_drive 0 PULSE(0 {vdd} {t0} {edge} {edge} {high} {symbol})
Rck ck_drive ck 1k
CWck ck 0 10f

* data line leads the clock by the phase error of each symbol:
* 0, 0, +2, -2, -0.5, -0.2, +0.2, +0.5 ns
.param e1 = 0
.param e2 = 0
.param e3 = 2n
.param e4 = -2n
.param e5 = -0.5n
.param e6 = -0.2n
.param e7 = 0.2n
.param e8 = 0.5n
.param d1 = {t0 - e1}
.param d2 = {t0 + symbol - e2}
.param d3 = {t0 + 2*symbol - e3}
.param d4 = {t0 + 3*symbol - e4}
.param d5 = {t0 + 4*symbol - e5}
.param d6 = {t0 + 5*symbol - e6}
.param d7 = {t0 + 6*symbol - e7}
.param d8 = {t0 + 7*symbol - e8}
Vd d_drive 0 PWL(0 0
+ {d1} 0 {d1+edge} {vdd} {d1+high} {vdd} {d1+high+edge} 0
+ {d2} 0 {d2+edge} {vdd} {d2+high} {vdd} {d2+high+edge} 0
+ {d3} 0 {d3+edge} {vdd} {d3+high} {vdd} {d3+high+edge} 0
+ {d4} 0 {d4+edge} {vdd} {d4+high} {vdd} {d4+high+edge} 0
+ {d5} 0 {d5+edge} {vdd} {d5+high} {vdd} {d5+high+edge} 0
+ {d6} 0 {d6+edge} {vdd} {d6+high} {vdd} {d6+high+edge} 0
+ {d7} 0 {d7+edge} {vdd} {d7+high} {vdd} {d7+high+edge} 0
+ {d8} 0 {d8+edge} {vdd} {d8+high} {vdd} {d8+high+edge} 0)
Rd d_drive d 1k
CWd d 0 10f

Xpfd vdd 0 d ck en up upb dn dnb nutrec_pfd

* pump switch gates, 5 fF each, and 10 fF of wire
Cup up 0 5f
CWup up 0 10f
Cupb upb 0 5f
CWupb upb 0 10f
Cdn dn 0 5f
CWdn dn 0 10f
Cdnb dnb 0 5f
CWdnb dnb 0 10f

.control
save v(up) v(upb) v(dn) v(dnb) v(half)
tran 5p 600n 0 20p uic
let vh = v(half)[0]

* widths of each symbol's pulses
let up_w = vector(8)
let dn_w = vector(8)
let k = 1
while k le 8
  meas tran width_up trig v(up) val=$&vh rise=$&k targ v(up) val=$&vh fall=$&k
  meas tran width_dn trig v(dn) val=$&vh rise=$&k targ v(dn) val=$&vh fall=$&k
  let up_w[k-1] = width_up * 1e9
  let dn_w[k-1] = width_dn * 1e9
  let k = k + 1
end

let reset_pulse_ns = up_w[1]
if dn_w[1] lt reset_pulse_ns
  let reset_pulse_ns = dn_w[1]
end
let up_width_ns = up_w[2]
let dn_width_p2_ns = dn_w[2]
let up_width_m2_ns = up_w[3]
let dn_width_ns = dn_w[3]
echo "reset_pulse_ns = $&reset_pulse_ns"
echo "up_width_ns = $&up_width_ns"
echo "dn_width_p2_ns = $&dn_width_p2_ns"
echo "up_width_m2_ns = $&up_width_m2_ns"
echo "dn_width_ns = $&dn_width_ns"

* swing of the zero-error pulses, as a share of the supply
meas tran up_peak max v(up) from=150n to=190n
meas tran dn_peak max v(dn) from=150n to=190n
let reset_swing_pct = up_peak
if dn_peak lt reset_swing_pct
  let reset_swing_pct = dn_peak
end
let reset_swing_pct = 100 * reset_swing_pct / (2 * vh)
echo "reset_swing_pct = $&reset_swing_pct"

* net pump time against phase error
let net = up_w - dn_w
let net_m0p5_ns = net[4]
let net_m0p2_ns = net[5]
let net_0_ns = net[1]
let net_p0p2_ns = net[6]
let net_p0p5_ns = net[7]
echo "net_m0p5_ns = $&net_m0p5_ns"
echo "net_m0p2_ns = $&net_m0p2_ns"
echo "net_0_ns = $&net_0_ns"
echo "net_p0p2_ns = $&net_p0p2_ns"
echo "net_p0p5_ns = $&net_p0p5_ns"
let gain_ns_per_ns = net_p0p5_ns - net_m0p5_ns
echo "gain_ns_per_ns = $&gain_ns_per_ns"

* dead zone: the part of the +-0.2 ns errors that the inner points lose
* against the slope of the outer points
let lost_p = 0.2 - (net_p0p2_ns - net_0_ns) / gain_ns_per_ns
let lost_m = 0.2 - (net_0_ns - net_m0p2_ns) / gain_ns_per_ns
let dead_zone_ps = 0
if lost_p gt dead_zone_ps
  let dead_zone_ps = lost_p
end
if lost_m gt dead_zone_ps
  let dead_zone_ps = lost_m
end
let dead_zone_ps = dead_zone_ps * 1000
echo "dead_zone_ps = $&dead_zone_ps"

* complement edges at +2 ns
let t_from = 215e-9
meas tran up_on when v(up)=$&vh rise=1 td=$&t_from
meas tran upb_off when v(upb)=$&vh fall=1 td=$&t_from
meas tran up_off when v(up)=$&vh fall=1 td=$&t_from
meas tran upb_on when v(upb)=$&vh rise=1 td=$&t_from
meas tran dn_on when v(dn)=$&vh rise=1 td=$&t_from
meas tran dnb_off when v(dnb)=$&vh fall=1 td=$&t_from
meas tran dn_off when v(dn)=$&vh fall=1 td=$&t_from
meas tran dnb_on when v(dnb)=$&vh rise=1 td=$&t_from
let skews = vector(4)
let skews[0] = abs(up_on - upb_off)
let skews[1] = abs(up_off - upb_on)
let skews[2] = abs(dn_on - dnb_off)
let skews[3] = abs(dn_off - dnb_on)
let complement_skew_ps = vecmax(skews) * 1e12
echo "complement_skew_ps = $&complement_skew_ps"
.endc

.end
