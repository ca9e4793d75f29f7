params_vco: extracted VCO period at four control levels, written by model/params.py

.include %{header}
.include %{netlist}
.include %{root}/cells/nutrec_bias.spice

Vdd vdd 0 {vdd}
Ibias vdd ibias 5u
Xbias vdd 0 ibias en vbn vbp vbna enr nutrec_bias
* EN rises well before the first level, so VBN has recovered from its standby gate
Ven ensrc 0 pwl(0 0 20n 0 22n {vdd})
Ren ensrc en 1k

* filter side of VCTRL as in vco_tune, stepped to each level
* The source follows VDD, so each level is VDD - VCTRL. 10 kOhm and 1 pF settle
* a step in about 50 ns, well inside the two periods dropped after it.
Vctl vset vdd pwl(%{steps})
Rctl vset vctrl 10k
Cctl vctrl vdd 1p

Xvco vdd 0 vctrl vbn en ck ckb nutrec_vco
Xckload ckload ck vdd 0 sg13g2_buf_2
Cck ck 0 20f
Xckbload ckbload ckb vdd 0 sg13g2_buf_2
Cckb ckb 0 20f

.control
save v(ck) v(en) v(enr)
tran 0.1n %{stop}
rusage traniter tranpoints
wrdata vco_ck.txt v(ck)
wrdata enr.txt v(en) v(enr)
.endc

.end
