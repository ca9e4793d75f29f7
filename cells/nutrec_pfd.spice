.subckt nutrec_pfd VDD VSS D CK EN UP UPB DN DNB

* edge flip-flops, data tied high
* kit cell, minimum size: the reset pulse is set by the delay path below
XFup up_q up_qn D VDD reset_b VDD VSS sg13g2_dfrbp_1
* kit cell, as above
XFdn dn_q dn_qn CK VDD reset_b VDD VSS sg13g2_dfrbp_1

* reset request, both high or EN low
* kit cell, static
XIen en_b EN VDD VSS sg13g2_inv_1
* kit cell: a single stage from both outputs to the delay
XGreset reset_fast up_q dn_q en_b VDD VSS sg13g2_a21oi_1

* reset delay
* The delay is an RC whose corner spread runs against that of the gates
* around it. The gate capacitor charges faster at ss (higher threshold) and
* the skewed sense trips late, which keeps the reset pulse within 0.5 to 1 ns
* at every corner. A plain inverter chain spreads 2.2 to 1 and cannot.
* kit cell: its few kOhm are small against the resistor
XIdrive slow_in reset_fast VDD VSS sg13g2_inv_1
* 13u/0.5u at 260 ohm/sq: 6.9 kOhm. With the wire loads below, 20u stretched the pulse to 1.05 ns
* at ss, 1.08 V, 105 C, where the gates dominate. 13u gives 0.94 ns there and 0.57 ns at ff, 1.32 V.
XRdelay slow_in slow VSS rppd w=0.5u l=13u
* vth 0.18 V at L 2u (0.28 ss, 0.06 ff): 25 fF in inversion, 17 fF at 0.3 V
XNcap VSS slow VSS VSS sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* vth 0.40 V at L 0.13u, strong against the pull-down: trips about 0.35 V below VDD
XPsense sense slow VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* weak pull-down, about a tenth of the pmos
XNsense sense slow VSS VSS sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* kit cell: squares up the slow sense edge
XIsquare sense_b sense VDD VSS sg13g2_inv_1
* kit cell: drives two flip-flop resets and four output gates, about 20 fF
XIreset reset_b sense_b VDD VSS sg13g2_inv_4

* pump switch drivers
* The outputs are gated by reset_b, so each pulse ends as the reset is
* asserted and the slow reset-to-output path of the flip-flops drops out.
* kit cell: 5 fF switch gate and wire
XOup UP up_q reset_b VDD VSS sg13g2_and2_1
* kit cell, as UP
XOupb UPB up_q reset_b VDD VSS sg13g2_nand2_1
* kit cell, as UP
XOdn DN dn_q reset_b VDD VSS sg13g2_and2_1
* kit cell, as UP
XOdnb DNB dn_q reset_b VDD VSS sg13g2_nand2_1

* wire loads at 0.15 fF/um of metal1 or metal2 (the kit's Magic extraction rules, one neighbour at twice the minimum spacing)
* 20 um from each flip-flop to the reset gate and its two output gates
CWup_q up_q VSS 3f
CWdn_q dn_q VSS 3f
* 10 um each along the reset path
CWen_b en_b VSS 1.5f
CWreset_fast reset_fast VSS 1.5f
CWslow_in slow_in VSS 1.5f
CWsense sense VSS 1.5f
CWsense_b sense_b VSS 1.5f
* 20 um from the resistor to the gate capacitor and the sense inverter
CWslow slow VSS 3f
* 30 um across the cell to both flip-flops and the four output gates
CWreset reset_b VSS 4.5f
.ends nutrec_pfd
