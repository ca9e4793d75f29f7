standby: the whole receiver powered up with EN low and a toggling line

.include $ROOT/build/stimulus/cem_16m.inc
.include $ROOT/cells/nutrec_top.spice

* The supply ramps from 0, so every node starts defined and no operating point is needed.
* C1's bottom plate is on VDD, so the ramp carries the filter up with it and the preset
* brings it down from near VDD.
VDD vdd 0 pwl(0 0 1u {vdd})
* bias fed from VDD, so that the supply current counts it
IBIAS vdd ibias pwl(0 0 1u 5u)
RLINE line din 1k
CPAD din 0 0.2p
RENABLE 0 en 1k

Xtop vdd 0 din en ibias rclk rdata lock nutrec_top

* output loads, as in the lock benches, on a supply of their own: they belong to the chip
VLOAD vload 0 pwl(0 0 1u {vdd})
XLclk clk_load rclk vload 0 sg13g2_buf_2
XLdata data_load rdata vload 0 sg13g2_buf_2
XLlock lock_load lock vload 0 sg13g2_buf_2
CLclk rclk 0 20f
CLdata rdata 0 20f
CLlock lock 0 20f

* Only one co-simulated lock detector can run in a deck, so the starts from each rail are
* left to the preset bench, which holds the pump, the filter and the preset without it.
.control
set xtrtol=7
save v(line) v(en) v(xtop.vctrl) v(xtop.vfilt) v(xtop.xcp.xpreset.ref) i(vdd)
tran 0.5n 10u 0 0.5n
rusage traniter tranpoints
meas tran idd avg i(vdd) from=5u to=10u
let n = length(time)
let error = v(xtop.vctrl)[n - 1] - v(xtop.xcp.xpreset.ref)[n - 1]
let standby_ua = -idd * 1e6
let hold_mv = abs(error) * 1e3
let hold_signed_mv = error * 1e3
let preset_v = v(xtop.xcp.xpreset.ref)[n - 1]
echo "standby_ua = $&standby_ua"
echo "hold_mv = $&hold_mv"
echo "hold_signed_mv = $&hold_signed_mv"
echo "preset_v = $&preset_v"
.endc
.end
