standby: the whole receiver with EN low and a toggling line, started with the filter at VSS

.include $ROOT/build/stimulus/cem_16m.inc
.include $ROOT/cells/nutrec_top.spice

VDD vdd 0 {vdd}
* bias fed from VDD, so that the supply current counts it
IBIAS vdd ibias 5u
RLINE line din 1k
CPAD din 0 0.2p
RENABLE 0 en 1k

Xtop vdd 0 din en ibias rclk rdata lock nutrec_top
.ic v(xtop.vctrl)=0 v(xtop.vfilt)=0

* output loads, as in the lock benches, on a supply of their own: they belong to the chip
VLOAD vload 0 {vdd}
XLclk clk_load rclk vload 0 sg13g2_buf_2
XLdata data_load rdata vload 0 sg13g2_buf_2
XLlock lock_load lock vload 0 sg13g2_buf_2
CLclk rclk 0 20f
CLdata rdata 0 20f
CLlock lock 0 20f

* With VBN and VBP off, every device on some of the pump's nodes is off, and at -40 C the
* operating point from a rail failed and fell back to a transient one, which drops the .ic.
* 100 GOhm from every node to ground lets it converge and adds a few nA to the supply.
.option rshunt=1e11

* Only one co-simulated lock detector can run in a deck, so the start from VDD is left to
* the preset bench, which holds the pump, the filter and the preset without it.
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
