.subckt nutrec_samp VDD VSS D CK Q
* kit cell: inverts CK so the flip-flop below samples on its falling edge
XIclock ck_b CK VDD VSS sg13g2_inv_1
* kit cell, minimum size, reset held off: the data edges are a quarter symbol
* from the sampling edge, so setup and hold are not critical
XFsample Q ck_b D VDD VDD VSS sg13g2_dfrbpq_1
.ends nutrec_samp
