* whole receiver at 16 Mbit/s with a supply step of {step} volts in 100 ns at step_at, well after lock
* The deck sets step; the line and the bench's sources follow cdr_bench.inc, with VDD stepped.

.param rate = 16e6
.param enable_at = 2u
.param step_at = 10u
.include $ROOT/build/stimulus/cem_16m.inc
.include $ROOT/cells/nutrec_top.spice

VDD vdd 0 pwl(0 {vdd} {step_at} {vdd} {step_at + 100n} {vdd + step})
IBIAS vdd ibias 5u

RLINE line din 1k
CPAD din 0 0.2p
VENABLE ensrc 0 pwl(0 0 {enable_at} 0 {enable_at + 2n} {vdd})
RENABLE ensrc en 1k

Xtop vdd 0 din en ibias rclk rdata lock nutrec_top

XLclk clk_load rclk vdd 0 sg13g2_buf_2
XLdata data_load rdata vdd 0 sg13g2_buf_2
XLlock lock_load lock vdd 0 sg13g2_buf_2
CLclk rclk 0 20f
CLdata rdata 0 20f
CLlock lock 0 20f

.ic v(xtop.vctrl)=0 v(xtop.vfilt)=0

* The window of 127 symbols from flag + 32 holds the step at every corner (the flag comes at 3.9 to 6.4 us), and
* the run ends 8 us after the step, or at the window's end if that is later.
* Tolerances and the maximum step as in cdr16 (Design failures, whole-receiver run time).
.control
option reltol=1e-3
set xtrtol=7
save v(line) v(en) v(rclk) v(rdata) v(lock) i(vdd) v(xtop.vctrl)
stop when v(lock) > 0.5
tran 0.1n 18u 0 0.1n
let flagged = time[length(time) - 1]
if flagged < 1.799e-05
  delete all
  let finish = flagged + 162 / 16e6
  if finish < 18e-6
    let finish = 18e-6
  end
  stop when time > $&finish
  resume
end
let idd = -i(vdd)
wrdata cdr.txt v(line) v(en) v(rclk) v(rdata) v(lock) idd
wrdata vctrl.txt v(xtop.vctrl)
.endc
