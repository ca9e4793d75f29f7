cmp_noise: comparator noise at its trip point, referred to the ramp input

.param level = 0.22
Vdd vdd 0 {vdd}
Ibias vdd ibias 5u
Xbias vdd 0 ibias en vbn vbp vbna enr nutrec_bias
Ven en 0 {vdd}
Xcmpbias vdd 0 vbn pa pc vcl nutrec_cmpbias

* VCTRL held through the filter's C2, as in the loop
Vctl vset 0 {vdd - level}
Rctl vset vctrl 10k
Cctl vctrl vdd 0.65p

* The ramp input is the noise input plus a servo that holds OUT at VDD / 2, so
* that the comparator sits at its trip point. The servo's pole lies near
* 1e-10 Hz, so it is open over the whole noise band.
Vin noise_in 0 dc 0 ac 1
Bramp ramp 0 v = v(vctrl) + v(noise_in) + v(servo)
Emid mid 0 vdd 0 0.5
Eservo drive 0 out mid 100
Rservo drive servo 1g
Cservo servo 0 1
Cramp ramp 0 0.4p

* own phase: hold off, drop off; OUT loaded by the latch's set input
Vholdn holdn 0 {vdd}
Vdrop drop 0 0
Xcmp vdd 0 ramp vctrl vbn pa pc vcl holdn drop out nutrec_cmp
Cout out 0 5f

.control
let supply = 0
let gain = 0
op
let const.supply = v(vdd)
let offset_mv = (v(ramp) - v(vctrl)) * 1e3
echo "trip_offset_mv = $&offset_mv"

* gain at 1 Hz and its -3 dB frequency
ac dec 100 1 100g
let const.gain = abs(v(out)[0])
let magnitude = abs(v(out))
let f = frequency
let k = 0
while magnitude[k] > const.gain / sqrt(2)
  let k = k + 1
end
let bandwidth_mhz = real(f[k]) / 1e6
echo "gain_v_per_v = $&const.gain"
echo "bandwidth_mhz = $&bandwidth_mhz"
setplot const

* output noise integrated from each lower limit, referred to the input by the gain
noise v(out) Vin dec 20 1 100g
setplot noise1
let f = real(frequency)
let density = onoise_spectrum * onoise_spectrum
let n = length(f)
let low = f[0, n - 2]
let high = f[1, n - 1]
let strips = (density[0, n - 2] + density[1, n - 1]) / 2 * (high - low)
let from_1hz = 0
let from_1mhz = 0
let k = 0
while k < n - 1
  let from_1hz = from_1hz + strips[k]
  if low[k] ge 1e6 - 1
    let from_1mhz = from_1mhz + strips[k]
  end
  let k = k + 1
end
let input_1hz_uv = sqrt(from_1hz) / const.gain * 1e6
let input_1mhz_uv = sqrt(from_1mhz) / const.gain * 1e6
echo "input_noise_from_1hz_uv = $&input_1hz_uv"
echo "input_noise_from_1mhz_uv = $&input_1mhz_uv"
.endc
.end
