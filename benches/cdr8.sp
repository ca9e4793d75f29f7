cdr8 whole receiver at 8 Mbit/s, started with the filter at VDD

.param rate = 8e6
.param enable_at = 2u
.include $ROOT/build/stimulus/cem_8m.inc
.include cdr_bench.inc

.ic v(xtop.vctrl)={vdd} v(xtop.vfilt)={vdd}

* 2 us of preset, up to 220 symbols to lock and 162 to the window's end
* The run stops where LOCK first rises and then goes on for the window alone.
* 0.5 V is only the stop level; the measurement reads LOCK at VDD/2.
* Tolerances: reltol 1e-3 and trtol 7 give the figures of a run at reltol 1e-4
* and trtol 1 (Design failures, whole-receiver run time). The maximum step stays
* at 0.1 ns, because a longer step can cross a flip-flop transition, from which
* ngspice's Newton iteration on the kit's models may not recover.
.control
option reltol=1e-3
set xtrtol=7
save v(line) v(en) v(rclk) v(rdata) v(lock) i(vdd) v(xtop.vctrl)
stop when v(lock) > 0.5
tran 0.1n 50u 0 0.1n
let flagged = time[length(time) - 1]
if flagged < 4.999e-05
  delete all
  let finish = flagged + 162 / 8e6
  stop when time > $&finish
  resume
end
let idd = -i(vdd)
wrdata cdr.txt v(line) v(en) v(rclk) v(rdata) v(lock) idd
wrdata vctrl.txt v(xtop.vctrl)
.endc
.end
