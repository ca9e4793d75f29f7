enable: bias, pump, filter and VCO as EN rises after standby; the run enable and the first RCLK periods

* the receiver's core as the top level wires it, with UP and DN idle
* The supply ramps from 0 with EN low, so no operating point is needed, and the preset has
* settled the filter by the time EN rises at 4 us.
VDD vdd 0 pwl(0 0 1u {vdd})
IBIAS vdd ibias pwl(0 0 1u 5u)
VENABLE ensrc 0 pwl(0 0 4u 0 4.0002u {vdd})
RENABLE ensrc en 1k
Xbias vdd 0 ibias en vbn vbp vbna enr nutrec_bias
Xidleb idleb 0 vdd 0 sg13g2_inv_1
Xidle idle idleb vdd 0 sg13g2_inv_1
Xcp vdd 0 idle idleb idle idleb enr vbn vbp vbna vctrl vfilt nutrec_cp
Xlf vdd vctrl vfilt nutrec_lf
Xvco vdd 0 vctrl vbn enr ck ckb nutrec_vco
XBck rclk ck vdd 0 sg13g2_buf_2

* the top level's wires and the output load
CWvbn vbn 0 10f
CWvbp vbp 0 10f
CWvbna vbna 0 10f
CWvctrl vctrl 0 20f
CWvfilt vfilt 0 7.5f
CWck ck 0 20f
CWenr enr 0 22.5f
VLOAD vload 0 pwl(0 0 1u {vdd})
XLclk clk_load rclk vload 0 sg13g2_buf_2
CLclk rclk 0 20f

.control
save v(vdd) v(en) v(enr) v(rclk) v(vctrl) v(vbn) v(vbp)
tran 0.1n 6u 0 0.1n
rusage traniter tranpoints
meas tran supply find v(vdd) at=3.9u
let n = length(time)

* rising edges of ENR and RCLK after EN rises at 4 us
let tenr = 0
let edges = vector(40)
let count = 0
let index = 1
while index < n
  if time[index] > 4e-6
    if tenr = 0 & v(enr)[index] > supply / 2
      let tenr = time[index]
    end
    if count < 40 & v(rclk)[index] > supply / 2 & v(rclk)[index - 1] <= supply / 2
      let edges[count] = time[index]
      let count = count + 1
    end
  end
  let index = index + 1
end
let enr_ns = (tenr - 4e-6) * 1e9
let start_ns = (edges[0] - 4e-6) * 1e9

* first and second periods against the mean of the last ten whole periods
let first_ns = (edges[1] - edges[0]) * 1e9
let second_ns = (edges[2] - edges[1]) * 1e9
let settled_ns = (edges[count - 1] - edges[count - 11]) * 1e8
let first_error_pct = (first_ns - settled_ns) / settled_ns * 100
let second_error_pct = (second_ns - settled_ns) / settled_ns * 100
let first_error_abs_pct = abs(first_error_pct)
let shortest_ns = first_ns
let index = 1
while index < 5
  let period = (edges[index + 1] - edges[index]) * 1e9
  if period < shortest_ns
    let shortest_ns = period
  end
  let index = index + 1
end
let shortest_pct = (shortest_ns - settled_ns) / settled_ns * 100
let periods = count - 1

echo "enr_ns = $&enr_ns"
echo "start_ns = $&start_ns"
echo "first_ns = $&first_ns"
echo "second_ns = $&second_ns"
echo "settled_ns = $&settled_ns"
echo "first_error_pct = $&first_error_pct"
echo "second_error_pct = $&second_error_pct"
echo "first_error_abs_pct = $&first_error_abs_pct"
echo "shortest_pct = $&shortest_pct"
echo "periods = $&periods"
.endc
.end
