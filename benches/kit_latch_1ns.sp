kit_latch_1ns: the kit_latch deck with a 1 ns maximum step

* The ring's slow node crosses the inverter threshold away from any source
* breakpoint, as a comparator output does in the VCO, so the latch flips
* inside whatever step ngspice has chosen.
Vdd vdd 0 {vdd}
Xi1 a c vdd 0 sg13g2_inv_1
XR a b 0 rppd w=0.5u l=40u
XC b 0 cap_cmim w=10u l=10u
Xi2 c1 b vdd 0 sg13g2_inv_1
Xi3 c c1 vdd 0 sg13g2_inv_1
Xq q c qb vdd 0 sg13g2_nand2_1
Xqb qb c1 q vdd 0 sg13g2_nand2_1
.ic v(b)=0

.control
save v(q) v(vdd)
tran 0.2n 40u 0 1n
rusage traniter tranpoints
let high = v(q) gt v(vdd)[0] / 2
let n = length(high)
let periods = mean(high[1, n - 1] * (1 - high[0, n - 2])) * (n - 1)
let end_us = time[n - 1] * 1e6
echo "periods = $&periods"
echo "end_us = $&end_us"
.endc
.end
