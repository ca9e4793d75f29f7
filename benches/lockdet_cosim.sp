lock detector RTL co-simulated in Icarus through d_cosim

.param symbol = 62.5n
.param edge = 0.2n
.param t_en = 1u
.param t_request = {t_en + symbol/2 + 39*symbol}

Vdd vdd 0 {vdd}
Vhalf half 0 {vdd/2}

* recovered clock, held low while en is low
Vclk clk_drive 0 PULSE(0 {vdd} {t_en} {edge} {edge} {symbol/2-edge} {symbol})
Rclk clk_drive clk 1k
CWclk clk 0 10f

Ven en_drive 0 PWL(0 0 {t_en-10n} 0 {t_en-10n+edge} {vdd})
Ren en_drive en 1k
CWen en 0 10f

* one up request held across the 40th falling edge, after lock
Vup up_drive 0 PWL(0 0 {t_request-20n} 0 {t_request-20n+edge} {vdd} {t_request+5n} {vdd} {t_request+5n+edge} 0)
Rup up_drive up 1k
CWup up 0 10f
Vdn dn_drive 0 0
Rdn dn_drive dn 1k
CWdn dn 0 10f

* bridges at vdd/2 and the compiled module, with every delay set
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=100p t_fall=100p
* The detector answers 300 ps after its input, longer than the 0.1 ns maximum step, so its
* output is scheduled in the step that produced it. With 10 ps d_cosim cut the step back to the
* output, ngspice could land short of it, and Icarus was asked to step back in time.
.model lockdet d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/nutrec_lockdet.vvp"] delay=300p
Ain [clk en up dn] [clk_d en_d up_d dn_d] to_logic
Alockdet [clk_d en_d up_d dn_d] [lock_d] lockdet
Aout [lock_d] [lock] to_analog

* output load
Xload lock_buf lock vdd 0 sg13g2_buf_2
CWlock lock 0 20f

.control
save v(clk) v(en) v(up) v(lock) v(half)
tran 0.1n 4u
let vh = v(half)[0]

meas tran en_rise when v(en)=$&vh rise=1
meas tran lock_while_off_v max v(lock) to=$&en_rise
meas tran lock_rise when v(lock)=$&vh rise=1

* falling clock edges from en high up to the lock flag
let high = v(clk) gt vh
let last = length(high) - 1
let before = high[0,last-1]
let after = high[1,last]
let stamp = time[1,last]
let falls = before * (1 - after) * (stamp gt en_rise) * (stamp le lock_rise)
let lock_rise_symbols = mean(falls) * length(falls)
echo "lock_rise_symbols = $&lock_rise_symbols"

* lock must be high before the request and low just after its falling edge
meas tran up_rise when v(up)=$&vh rise=1
let t_before = up_rise - 1e-9
meas tran lock_before find v(lock) at=$&t_before
meas tran request_edge when v(clk)=$&vh fall=1 td=$&up_rise
let t_after = request_edge + 2e-9
meas tran lock_after find v(lock) at=$&t_after
let lock_clear_ok = (lock_before gt vh) * (lock_after lt 0.1 * vh)
echo "lock_clear_ok = $&lock_clear_ok"
.endc

.end
