cdr6m4 whole receiver at 6.4 Mbit/s, started with the filter at VDD

.param rate = 6.4e6
.param enable_at = 2u
.include $ROOT/build/stimulus/cem_6m4.inc
.include cdr_bench.inc

.ic v(xtop.vctrl)={vdd} v(xtop.vfilt)={vdd}

* 2 us of preset, up to 250 symbols to lock and 162 to the window's end
* The run stops where LOCK first rises and then goes on for the window alone.
* 0.5 V is only the stop level; the measurement reads LOCK at VDD/2.
* Tolerances and the maximum step as in cdr16 (Design failures, whole-receiver run time).
.control
option reltol=1e-3
set xtrtol=7
save v(line) v(en) v(rclk) v(rdata) v(lock) i(vdd) v(xtop.vctrl)
stop when v(lock) > 0.5
tran 0.1n 41u 0 0.1n
let flagged = time[length(time) - 1]
if flagged < 4.099e-05
  delete all
  let finish = flagged + 162 / 6.4e6
  stop when time > $&finish
  resume
end
let idd = -i(vdd)
wrdata cdr.txt v(line) v(en) v(rclk) v(rdata) v(lock) idd
wrdata vctrl.txt v(xtop.vctrl)
.endc
.end
