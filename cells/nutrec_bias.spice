.subckt nutrec_bias VDD VSS IBIAS EN VBN VBP VBNA
* VBNA is the diode's own line and stays up while EN is low, for the preset.
* VBN and the VBP branch follow EN, so every other block is off in standby.

* diode stack, five units for the 5 uA pin current
* unit: gm/ID 16.6 at L 2u, 0.67 uA/um, so 1 uA in W 1.5u
XNdiode1 IBIAS IBIAS VSS VSS sg13_lv_nmos w=1.5u l=2u as=0.51p ad=0.51p ps=3.68u pd=3.68u
* unit, as above
XNdiode2 IBIAS IBIAS VSS VSS sg13_lv_nmos w=1.5u l=2u as=0.51p ad=0.51p ps=3.68u pd=3.68u
* unit, as above
XNdiode3 IBIAS IBIAS VSS VSS sg13_lv_nmos w=1.5u l=2u as=0.51p ad=0.51p ps=3.68u pd=3.68u
* unit, as above
XNdiode4 IBIAS IBIAS VSS VSS sg13_lv_nmos w=1.5u l=2u as=0.51p ad=0.51p ps=3.68u pd=3.68u
* unit, as above
XNdiode5 IBIAS IBIAS VSS VSS sg13_lv_nmos w=1.5u l=2u as=0.51p ad=0.51p ps=3.68u pd=3.68u

* bias line filter
* 5 kOhm with the 0.49 pF decap keeps pad noise and mirror kicks off the line
XRline IBIAS VBNA VSS rppd w=0.5u l=10u
* 18u x 18u at 1.5 fF/um2: 0.49 pF
XCvbn VBNA VSS cap_cmim w=18u l=18u

* standby gate
* The pass device carries no dc current, so VBN equals VBNA while EN is high.
XNpass VBN EN VBNA VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNoff VBN en_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xenb en_b EN VDD VSS sg13g2_inv_1

* pmos reference branch
* One VBN unit. Its drain sits at VBP, 0.2 to 0.7 V above the diodes, so it
* carries 1.1 to 1.2 uA (gm/gds 41 at L 2u).
XNref VBP VBN VSS VSS sg13_lv_nmos w=1.5u l=2u as=0.51p ad=0.51p ps=3.68u pd=3.68u
* unit: gm/ID 15 at L 2u, 0.25 uA/um, so 1 uA in W 4u
XPdiode VBP VBP VDD VDD sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* 18u x 18u: 0.49 pF to VDD
XCvbp VBP VDD cap_cmim w=18u l=18u
* While EN is low VBP sits near VDD. As EN rises, en_b falls and pulls VBP down through
* this 0.25 pF by a third of VDD, about its working level, so the decap need not be
* discharged by the 1 uA branch, which took 200 ns; VBP recovers in 40 to 120 ns.
XCkick VBP en_b cap_cmim w=13u l=13u

* wire loads at 0.15 fF/um of metal1 or metal2 (the kit's Magic extraction rules, one neighbour at twice the minimum spacing)
* the pins' runs inside the cell; the top level carries those between blocks
* 20 um across the five diode units to the line resistor
CWibias IBIAS VSS 3f
* 30 um from the resistor past the decap to the standby gate
CWvbna VBNA VSS 4.5f
* 10 um from the standby gate to the reference branch
CWvbn VBN VSS 1.5f
* 10 um from the inverter to the pull-down
CWen_b en_b VSS 1.5f
* 30 um from the reference branch to the pmos diode and its decap
CWvbp VBP VSS 4.5f
.ends nutrec_bias
