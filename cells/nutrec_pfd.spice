.subckt nutrec_pfd VDD VSS D CK EN UP UPB DN DNB

* up edge cell
* Each cell is a static master-slave flip-flop with D tied high. The arm node is the master:
* it is set while the input is low and cleared by the reset. The set node is the slave: it
* falls when the input rises on an armed cell. Both nodes have weak keepers, because UP or DN
* can stay high for a whole symbol (125 ns at 8 Mbit/s) at 105 C.
* arms the cell while D is low
XMuparmp up_arm_top D VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* opens the arming path during the reset, so EN low draws no current through it
XMuparmr up_arm reset_up up_arm_top VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* disarms, far stronger than the keeper
XMupclear up_arm reset_up VSS VSS sg13_lv_nmos w=0.42u l=0.13u as=0.1428p ad=0.1428p ps=1.52u pd=1.52u
* keeper of the arm node, read from the set node, its complement while D is high
XMupholdp up_arm up_set_b VDD VDD sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u
* keeper, as above. It returns through the D device, so it never fights the arming path.
XMupholdn up_arm up_set_b up_tail VSS sg13_lv_nmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u
* clears the set node once the cell is disarmed
XMupsetp up_set_b up_arm VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* set stack, fast fall against the keeper below
XMupsetn up_set_b up_arm up_tail VSS sg13_lv_nmos w=0.74u l=0.13u as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
* clock device of the set stack
XMupclock up_tail D VSS VSS sg13_lv_nmos w=0.74u l=0.13u as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
* keeper of the set node, from UP so that the reset also pulls it high
XMupkeepp up_set_b UP VDD VDD sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u
* keeper, as above
XMupkeepn up_set_b UP VSS VSS sg13_lv_nmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u
* set output for UPB and the reset request, strong rise to keep UPB in step with UP
XMupqp up_q up_set_b VDD VDD sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
* as above
XMupqn up_q up_set_b VSS VSS sg13_lv_nmos w=0.42u l=0.13u as=0.1428p ad=0.1428p ps=1.52u pd=1.52u

* up outputs, gated by the reset
* UP is a nor of the set node and the reset, and UPB a nand of the set output and reset_b,
* so each pulse ends as the reset is asserted.
* The reset device sits at the rail, so that the UP edge does not couple into the reset line.
XMupnorp1 up_nor reset_up VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* series pmos four times the nmos for the rise into 20 fF
XMupnorp2 UP up_set_b up_nor VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* pull-down from the set node
XMupnorn1 UP up_set_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* pull-down from the reset, wide because it ends every pulse
XMupnorn2 UP reset_up VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* complement, falls with UP's rise
XMupbp1 UPB up_q VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* complement, rises with UP's fall
XMupbp2 UPB reset_b_up VDD VDD sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
* series nmos
XMupbn1 UPB up_q upb_low VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* as above
XMupbn2 upb_low reset_b_up VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* down edge cell, as the up cell
XMdnarmp dn_arm_top CK VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMdnarmr dn_arm reset_dn dn_arm_top VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMdnclear dn_arm reset_dn VSS VSS sg13_lv_nmos w=0.42u l=0.13u as=0.1428p ad=0.1428p ps=1.52u pd=1.52u
XMdnholdp dn_arm dn_set_b VDD VDD sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMdnholdn dn_arm dn_set_b dn_tail VSS sg13_lv_nmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMdnsetp dn_set_b dn_arm VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMdnsetn dn_set_b dn_arm dn_tail VSS sg13_lv_nmos w=0.74u l=0.13u as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
XMdnclock dn_tail CK VSS VSS sg13_lv_nmos w=0.74u l=0.13u as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
XMdnkeepp dn_set_b DN VDD VDD sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMdnkeepn dn_set_b DN VSS VSS sg13_lv_nmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMdnqp dn_q dn_set_b VDD VDD sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMdnqn dn_q dn_set_b VSS VSS sg13_lv_nmos w=0.42u l=0.13u as=0.1428p ad=0.1428p ps=1.52u pd=1.52u

* down outputs, as the up outputs
XMdnnorp1 dn_nor reset_dn VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMdnnorp2 DN dn_set_b dn_nor VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMdnnorn1 DN dn_set_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMdnnorn2 DN reset_dn VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMdnbp1 DNB dn_q VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMdnbp2 DNB reset_b_dn VDD VDD sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMdnbn1 DNB dn_q dnb_low VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMdnbn2 dnb_low reset_b_dn VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* reset request, both cells set or EN low
* The request reads the set outputs, not the set nodes. Read from the set nodes, its output
* swing kicked back into the later cell's edge and bent the gain near zero phase error.
* nand of both set outputs
XMboth1p both_b up_q VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* as above
XMboth2p both_b dn_q VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* series nmos twice the pmos
XMboth1n both_b up_q both_low VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* as above
XMboth2n both_low dn_q VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* nand with EN, drives the delay resistor: its few kOhm are small against it
XMreqp slow_in both_b VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* EN low holds the request
XMreqenp slow_in EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* release, minimum
XMreqn slow_in both_b request_low VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* as above
XMreqenn request_low EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* reset delay
* The delay is an RC whose corner spread runs against that of the gates
* around it. The gate capacitor charges faster at ss (higher threshold) and
* the skewed sense trips late, which keeps the reset pulse within 0.5 to 1 ns
* at every corner. A plain inverter chain spreads 2.2 to 1 and cannot.
* 10u/0.5u at 260 ohm/sq: 5.2 kOhm, for 0.55 ns at ff, 1.32 V, 105 C and 0.94 ns at ss, 1.08 V, 105 C
XRdelay slow_in slow VSS rppd w=0.5u l=10u
* vth 0.18 V at L 2u (0.28 ss, 0.06 ff): 25 fF in inversion, 17 fF at 0.3 V
XNcap VSS slow VSS VSS sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* vth 0.40 V at L 0.13u, strong against the pull-down: trips about 0.35 V below VDD
XPsense sense slow VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* weak pull-down, about a tenth of the pmos
XNsense sense slow VSS VSS sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* reset drivers
* Each cell has its own reset line. With one shared line, the first cell's UP edge moved the
* second cell's edge by up to a picosecond and showed as a dead zone.
* squares up the slow sense edge, about 8 fF of cell gates and wire
XMresetupp reset_up sense VDD VDD sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
* as above
XMresetupn reset_up sense VSS VSS sg13_lv_nmos w=0.74u l=0.13u as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
* as above
XMresetdnp reset_dn sense VDD VDD sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
* as above
XMresetdnn reset_dn sense VSS VSS sg13_lv_nmos w=0.74u l=0.13u as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
* reset_b for each complement gate, fast so that UPB rises within 50 ps of UP's fall
XMresetbupp reset_b_up reset_up VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* as above
XMresetbupn reset_b_up reset_up VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* as above
XMresetbdnp reset_b_dn reset_dn VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* as above
XMresetbdnn reset_b_dn reset_dn VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* wire loads at 0.15 fF/um of metal1 or metal2 (the kit's Magic extraction rules, one neighbour at twice the minimum spacing)
* 2 um inside each series stack
CWup_arm_top up_arm_top VSS 0.3f
CWdn_arm_top dn_arm_top VSS 0.3f
CWup_nor up_nor VSS 0.3f
CWdn_nor dn_nor VSS 0.3f
CWupb_low upb_low VSS 0.3f
CWdnb_low dnb_low VSS 0.3f
CWboth_low both_low VSS 0.3f
CWrequest_low request_low VSS 0.3f
* 4 um from each clock device to its set device and keeper
CWup_tail up_tail VSS 0.6f
CWdn_tail dn_tail VSS 0.6f
* 8 um from each arm node to its set stage
CWup_arm up_arm VSS 1.2f
CWdn_arm dn_arm VSS 1.2f
* 10 um from each set node to its output gate, its inverter and its keepers
CWup_set_b up_set_b VSS 1.5f
CWdn_set_b dn_set_b VSS 1.5f
* 20 um from each set output to its complement gate and the reset request
CWup_q up_q VSS 3f
CWdn_q dn_q VSS 3f
* 10 um each along the reset path
CWboth_b both_b VSS 1.5f
CWslow_in slow_in VSS 1.5f
CWsense sense VSS 1.5f
* 20 um from the resistor to the gate capacitor and the sense inverter
CWslow slow VSS 3f
* 15 um from each reset inverter to its cell and its output gates
CWreset_up reset_up VSS 2.25f
CWreset_dn reset_dn VSS 2.25f
* 10 um to each complement gate
CWreset_b_up reset_b_up VSS 1.5f
CWreset_b_dn reset_b_dn VSS 1.5f
.ends nutrec_pfd
