cdr16_pwrup whole receiver at 16 Mbit/s, powered up with EN tied to the supply

.param rate = 16e6
.include $ROOT/build/stimulus/cem_16m.inc
.include $ROOT/cells/nutrec_top.spice

* supply ramp, with EN and the bias pin following it
* The filter capacitors return to VDD, so VCTRL comes up at VDD and the
* receiver has to pull it down from there without a preset.
VDD vdd 0 pwl(0 0 1u {vdd})
IBIAS vdd ibias pwl(0 0 1u 5u)
RENABLE vdd en 1k

RLINE line din 1k
CPAD din 0 0.2p

Xtop vdd 0 din en ibias rclk rdata lock nutrec_top

* output loads
XLclk clk_load rclk vdd 0 sg13g2_buf_2
XLdata data_load rdata vdd 0 sg13g2_buf_2
XLlock lock_load lock vdd 0 sg13g2_buf_2
CLclk rclk 0 20f
CLdata rdata 0 20f
CLlock lock 0 20f

* Tolerances: reltol 1e-3 and trtol 7 give the figures of a run at reltol 1e-4
* and trtol 1 (Design failures, whole-receiver run time). The maximum step stays
* at 0.1 ns, because a longer step can cross a flip-flop transition, from which
* ngspice's Newton iteration on the kit's models may not recover.
.control
option reltol=1e-3
set xtrtol=7
save v(line) v(en) v(rclk) v(rdata) v(lock) i(vdd) v(xtop.vctrl)
stop when v(lock) > 0.5
tran 0.1n 28u 0 0.1n
let flagged = time[length(time) - 1]
if flagged < 2.799e-05
  delete all
  let finish = flagged + 162 / 16e6
  stop when time > $&finish
  resume
end
let idd = -i(vdd)
wrdata cdr.txt v(line) v(en) v(rclk) v(rdata) v(lock) idd
wrdata vctrl.txt v(xtop.vctrl)
.endc
.end
