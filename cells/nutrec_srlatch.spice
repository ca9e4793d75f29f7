.subckt nutrec_srlatch VDD VSS EN TRIPA TRIPB GA GB RUNA RUNB CK CKB
* trip inputs, EN low blocks set
Xreset resetn TRIPA EN VDD VSS sg13g2_nand2_1
Xset setn TRIPB EN VDD VSS sg13g2_nand2_1

* plain cross-coupled latch, EN low forces q low
* Nothing derived from q or qb gates the trip inputs. A comparator output is
* withdrawn only through RUNA and RUNB, which lag q by the delay cells below,
* so the latch regenerates long before its input goes away and cannot settle
* at mid-rail against that feedback.
Xq q setn qb VDD VSS sg13g2_nand2_1
Xqb qb resetn q EN VDD VSS sg13g2_nand3_1
Xqn qn q VDD VSS sg13g2_inv_1

* steering from q alone
* If both trips ever overlap (q and qb both high), only comparator A stays
* running, so the latch always resolves to phase B.
Xga GA q EN VDD VSS sg13g2_and2_1
Xgb GB qn EN VDD VSS sg13g2_and2_1

* comparator run signals, about 0.4 ns behind the steering
Xruna RUNA GA VDD VSS sg13g2_dlygate4sd3_1
Xrunb RUNB GB VDD VSS sg13g2_dlygate4sd3_1

* clock outputs for about 15 fF of loads and wiring
Xck CK q VDD VSS sg13g2_buf_2
Xckb CKB q VDD VSS sg13g2_inv_2
.ends nutrec_srlatch
