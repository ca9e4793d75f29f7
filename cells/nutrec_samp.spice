.subckt nutrec_samp VDD VSS D CK Q
* kit cell: inverts CK so the flip-flop below samples on its falling edge
XIclock ck_b CK VDD VSS sg13g2_inv_1
* kit cell, minimum size, reset held off: the data edges are a quarter symbol
* from the sampling edge, so setup and hold are not critical
XFsample Q ck_b D VDD VDD VSS sg13g2_dfrbpq_1

* wire loads at 0.15 fF/um of metal1 or metal2 (the kit's Magic extraction rules, one neighbour at twice the minimum spacing)
* 10 um from the inverter to the flip-flop's clock pin
CWck_b ck_b VSS 1.5f
.ends nutrec_samp
