cdr16_lock whole receiver at 16 Mbit/s from the filter at VSS to the lock flag

* model/model_lock.py runs this deck in its run folder, beside the corner's header, the extracted
* VCO (cells.spice), the other cells with the top level (receiver.spice), the line (line.inc) and
* the whole-receiver bench of cdr16 (bench.inc)
.include header.spice
.include cells.spice
.include receiver.spice

.param rate = 16e6
.param enable_at = 2u
.include line.inc
.include bench.inc

.ic v(xtop.vctrl)=0 v(xtop.vfilt)=0

* Options and step as cdr16. The run ends 20 ns after LOCK first passes 0.5 V, so that it
* reaches VDD/2, where the measurement reads it, or 250 symbols after EN.
.control
set num_threads=1
option reltol=1e-3
set xtrtol=7
save v(line) v(en) v(rclk) v(rdata) v(lock) i(vdd) v(xtop.vctrl)
stop when v(lock) > 0.5
tran 0.1n 17.7u 0 0.1n
let flagged = time[length(time) - 1]
if flagged < 17.699e-6
  delete all
  let finish = flagged + 20n
  stop when time > $&finish
  resume
end
rusage all
let idd = -i(vdd)
wrdata cdr.txt v(line) v(en) v(rclk) v(rdata) v(lock) idd
wrdata vctrl.txt v(xtop.vctrl)
.endc
.end
