sampling flip-flop on a clock-edge-modulated line at 16 Mbit/s

.param symbol = 62.5n
.param t0 = 100n
.param edge_ck = 0.2n
.param edge_d = 0.3n

* supply ramp from zero: the flip-flop has no reset and needs no operating point
Vdd vdd 0 PWL(0 0 10n {vdd})
Vhalf half 0 {vdd/2}

* recovered clock, rising at each symbol boundary and falling at mid-symbol
Vck ck_drive 0 PULSE(0 {vdd} {t0} {edge_ck} {edge_ck} {symbol/2-edge_ck} {symbol})
Rck ck_drive ck 1k
CWck ck 0 10f

* buffered line, falling at 25% of the symbol for a 0 and 75% for a 1
* bits 1 0 1 1 0 0 1 0
.param f1 = {t0 + 0.75*symbol}
.param f2 = {t0 + 1.25*symbol}
.param f3 = {t0 + 2.75*symbol}
.param f4 = {t0 + 3.75*symbol}
.param f5 = {t0 + 4.25*symbol}
.param f6 = {t0 + 5.25*symbol}
.param f7 = {t0 + 6.75*symbol}
.param f8 = {t0 + 7.25*symbol}
Vd d_drive 0 PWL(0 0
+ {t0} 0 {t0+edge_d} {vdd} {f1} {vdd} {f1+edge_d} 0
+ {t0+symbol} 0 {t0+symbol+edge_d} {vdd} {f2} {vdd} {f2+edge_d} 0
+ {t0+2*symbol} 0 {t0+2*symbol+edge_d} {vdd} {f3} {vdd} {f3+edge_d} 0
+ {t0+3*symbol} 0 {t0+3*symbol+edge_d} {vdd} {f4} {vdd} {f4+edge_d} 0
+ {t0+4*symbol} 0 {t0+4*symbol+edge_d} {vdd} {f5} {vdd} {f5+edge_d} 0
+ {t0+5*symbol} 0 {t0+5*symbol+edge_d} {vdd} {f6} {vdd} {f6+edge_d} 0
+ {t0+6*symbol} 0 {t0+6*symbol+edge_d} {vdd} {f7} {vdd} {f7+edge_d} 0
+ {t0+7*symbol} 0 {t0+7*symbol+edge_d} {vdd} {f8} {vdd} {f8+edge_d} 0)
Rd d_drive d 1k
CWd d 0 10f

Xsamp vdd 0 d ck q nutrec_samp

* output load
Xload q_buf q vdd 0 sg13g2_buf_2
CWq q 0 20f

.control
save v(ck) v(q) v(half)
tran 10p 700n 0 50p uic
let vh = v(half)[0]

* compare Q with each bit 10 ns after its sampling edge
let bits = vector(8)
let bits[0] = 1
let bits[1] = 0
let bits[2] = 1
let bits[3] = 1
let bits[4] = 0
let bits[5] = 0
let bits[6] = 1
let bits[7] = 0
let errors = 0
let k = 1
while k le 8
  meas tran sample_edge when v(ck)=$&vh fall=$&k
  let t_check = sample_edge + 10e-9
  meas tran q_level find v(q) at=$&t_check
  let q_bit = q_level gt vh
  if q_bit ne bits[k-1]
    let errors = errors + 1
  end
  let k = k + 1
end
echo "errors = $&errors"

* clock to output on the 0 to 1 step at the third edge and the 1 to 0 step at the fifth
meas tran ck_fall3 when v(ck)=$&vh fall=3
meas tran ck_fall5 when v(ck)=$&vh fall=5
meas tran q_rise when v(q)=$&vh rise=1 td=$&ck_fall3
meas tran q_fall when v(q)=$&vh fall=1 td=$&ck_fall5
let clk_to_q_rise_ns = (q_rise - ck_fall3) * 1e9
let clk_to_q_fall_ns = (q_fall - ck_fall5) * 1e9
let clk_to_q_ns = clk_to_q_rise_ns
if clk_to_q_fall_ns gt clk_to_q_ns
  let clk_to_q_ns = clk_to_q_fall_ns
end
echo "clk_to_q_ns = $&clk_to_q_ns"
.endc

.end
