vco_run: relaxation VCO and its bias running at a fixed control voltage

Vdd vdd 0 {vdd}
Ibias vdd ibias 5u
Xbias vdd 0 ibias en vbn vbp vbna enr nutrec_bias
Ven ensrc 0 pwl(0 0 100n 0 102n {vdd})
Ren ensrc en 1k

* filter side of VCTRL, 0.32 V under VDD (0.88 V at 1.2 V)
* The period follows VDD - VCTRL, so a level fixed to ground would run the VCO
* slowest at 1.32 V and count fewer periods there for no fault of its own.
Vctl vset vdd dc -0.32
Rctl vset vctrl 10k
Cctl vctrl vdd 1p

Xvco vdd 0 vctrl vbn en ck ckb nutrec_vco
Xckload ckload ck vdd 0 sg13g2_buf_2
Cck ck 0 20f
Xckbload ckbload ckb vdd 0 sg13g2_buf_2
Cckb ckb 0 20f

* The maximum step is left at the print step. A 1 ns step let one step cross a
* latch transition, and Newton then diverged until the kit models returned NaN.
.control
save v(ck) v(vdd)
tran 0.2n 8u
rusage traniter tranpoints
let high = v(ck) gt v(vdd)[0] / 2
let n = length(high)
let periods = mean(high[1, n - 1] * (1 - high[0, n - 2])) * (n - 1)
let end_us = time[n - 1] * 1e6
echo "periods = $&periods"
echo "end_us = $&end_us"
.endc
.end
