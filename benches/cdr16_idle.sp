cdr16_idle lock at 16 Mbit/s after 20 us of idle line and 50 us of EN low

.param rate = 16e6
.include $ROOT/build/stimulus/cem_16m_idle.inc
.include $ROOT/cells/nutrec_top.spice

.ic v(xtop.vctrl)=0 v(xtop.vfilt)=0

VDD vdd 0 {vdd}
IBIAS vdd ibias 5u
RLINE line din 1k
CPAD din 0 0.2p

* EN rises at 2 us, and is low again for 50 us from the end of the idle line (symbol 448), while the line toggles
VENABLE ensrc 0 pwl(0 0 2u 0 2.002u {vdd} 28.1u {vdd} 28.102u 0 78.1u 0 78.102u {vdd})
RENABLE ensrc en 1k

Xtop vdd 0 din en ibias rclk rdata lock nutrec_top

* output loads
XLclk clk_load rclk vdd 0 sg13g2_buf_2
XLdata data_load rdata vdd 0 sg13g2_buf_2
XLlock lock_load lock vdd 0 sg13g2_buf_2
CLclk rclk 0 20f
CLdata rdata 0 20f
CLlock lock 0 20f

* first lock, then the idle line, then the second EN low and the second lock with its whole window
* Tolerances: reltol 1e-3 and trtol 7 give the figures of a run at reltol 1e-4
* and trtol 1 (Design failures, whole-receiver run time). The maximum step stays
* at 0.1 ns, because a longer step can cross a flip-flop transition, from which
* ngspice's Newton iteration on the kit's models may not recover.
.control
option reltol=1e-3
set xtrtol=7
save v(line) v(en) v(rclk) v(rdata) v(lock) i(vdd) v(xtop.vctrl) v(xtop.vfilt)
stop when v(lock) > 0.5
tran 0.1n 96u 0 0.1n
delete all
stop when time > 78.2u
resume
delete all
stop when v(lock) > 0.5
resume
let flagged = time[length(time) - 1]
if flagged < 9.599e-05
  delete all
  let finish = flagged + 162 / 16e6
  stop when time > $&finish
  resume
end
let idd = -i(vdd)
wrdata cdr.txt v(line) v(en) v(rclk) v(rdata) v(lock) idd
wrdata vctrl.txt v(xtop.vctrl) v(xtop.vfilt)
.endc
.end
