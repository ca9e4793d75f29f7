* whole-receiver bench: the deck sets rate and enable_at, and supplies VLINE on node line

.include $ROOT/cells/nutrec_top.spice

VDD vdd 0 {vdd}
* bias fed from VDD, so that the supply current counts it
IBIAS vdd ibias 5u

* line and enable through the host's 1 kOhm
RLINE line din 1k
CPAD din 0 0.2p
VENABLE ensrc 0 pwl(0 0 {enable_at} 0 {enable_at + 2n} {vdd})
RENABLE ensrc en 1k

Xtop vdd 0 din en ibias rclk rdata lock nutrec_top

* output loads
XLclk clk_load rclk vdd 0 sg13g2_buf_2
XLdata data_load rdata vdd 0 sg13g2_buf_2
XLlock lock_load lock vdd 0 sg13g2_buf_2
CLclk rclk 0 20f
CLdata rdata 0 20f
CLlock lock 0 20f
