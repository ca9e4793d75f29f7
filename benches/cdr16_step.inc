* whole receiver at 16 Mbit/s with a supply step of {step} volts in 100 ns at step_at, well after lock
* The deck sets step; the line and the bench's sources follow cdr_bench.inc, with VDD stepped.

.param rate = 16e6
.param enable_at = 2u
.param step_at = 20u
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

* The step comes at 20 us, after the sampling point has settled from the lock (more than three R C1 after the flag at
* ss, where the flag comes last), so the symbols before it give the reference; the run ends 8 us after the step.
* Bit errors across the step are counted from the step to the run's end (step_bit_errors).
* Tolerances and the maximum step as in cdr16 (Design failures, whole-receiver run time).
.control
option reltol=1e-3
set xtrtol=7
save v(line) v(en) v(rclk) v(rdata) v(lock) i(vdd) v(xtop.vctrl)
tran 0.1n 28u 0 0.1n
let idd = -i(vdd)
wrdata cdr.txt v(line) v(en) v(rclk) v(rdata) v(lock) idd
wrdata vctrl.txt v(xtop.vctrl)
.endc
