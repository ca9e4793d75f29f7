bias generator at the operating point

Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Ibias vdd ibias 5u
Xbias vdd 0 ibias en vbn vbp vbna enr nutrec_bias

* test units with drains at mid-rail
Vmidn drain_n 0 {vdd/2}
XNtest drain_n vbn 0 0 sg13_lv_nmos w=1.5u l=2u as=0.51p ad=0.51p ps=3.68u pd=3.68u
Vmidp drain_p 0 {vdd/2}
XPtest drain_p vbp vdd vdd sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u

.control
op
let vbn_v = v(vbn)
let vbp_v = v(vbp)
let vbna_v = v(vbna)
let enr_v = v(enr)
let unit_n_ua = -i(Vmidn) * 1e6
let unit_p_ua = i(Vmidp) * 1e6
echo "vbn_v = $&vbn_v"
echo "vbp_v = $&vbp_v"
echo "vbna_v = $&vbna_v"
echo "enr_v = $&enr_v"
echo "unit_n_ua = $&unit_n_ua"
echo "unit_p_ua = $&unit_p_ua"
.endc

.end
