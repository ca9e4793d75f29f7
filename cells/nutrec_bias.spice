.subckt nutrec_bias VDD VSS IBIAS EN VBN VBP VBNA ENR
* VBNA is the diode's own line and stays up while EN is low, for the preset.
* VBN and the VBP branch follow EN, and ENR follows them once they have recovered.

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
XNref VBP VBN refsrc VSS sg13_lv_nmos w=1.5u l=2u as=0.51p ad=0.51p ps=3.68u pd=3.68u
* With its gate at VSS and VBP at VDD the unit alone leaks 20 nA at ff; over this switch
* the pair leaks a few. 5 um keeps the drop near 0.3 mV, where en_b's 1 kOhm cost the
* branch 2% of its current.
XNrsw refsrc EN VSS VSS sg13_lv_nmos w=5u l=0.13u ng=5 as=0.85p ad=0.85p ps=7.1u pd=7.1u
* unit: gm/ID 15 at L 2u, 0.25 uA/um, so 1 uA in W 4u
XPdiode VBP VBP VDD VDD sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* 18u x 18u: 0.49 pF to VDD
XCvbp VBP VDD cap_cmim w=18u l=18u
* Left near VDD, the VBP-gated sources in the pump leak about 50 nA at ff, so VBP is
* pulled to VDD while EN is low.
XPoff VBP EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* As EN rises, en_b falls and pulls VBP from VDD to about its working level through
* this capacitor, so the decap need not be discharged by the 1 uA branch.
XCkick VBP en_b cap_cmim w=16u l=16u

* run enable
* A VBN unit discharges the timer from VDD once VBN is up, and ENR rises when the
* timer crosses the gate's threshold. The snap device makes that edge regenerative.
* Both stand on en_b, which is at VDD in standby, so neither leaks there.
XNtimer timer VBN en_b VSS sg13_lv_nmos w=1.5u l=2u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XPtimer timer EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XCtimer timer VSS cap_cmim w=11u l=11u
XNsnap timer ENR en_b VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xrun ENR en_b timer VDD VSS sg13g2_nor2_1

* wire loads at 0.15 fF/um of metal1 or metal2 (the kit's Magic extraction rules, one neighbour at twice the minimum spacing)
* the pins' runs inside the cell; the top level carries those between blocks
* 20 um across the five diode units to the line resistor
CWibias IBIAS VSS 3f
* 30 um from the resistor past the decap to the standby gate
CWvbna VBNA VSS 4.5f
* 10 um from the standby gate to the reference branch and the timer
CWvbn VBN VSS 1.5f
* 5 um from the reference unit to its switch
CWrefsrc refsrc VSS 0.75f
* 30 um from the inverter to the pull-down, the kick capacitor and the run gate
CWen_b en_b VSS 4.5f
* 30 um from the reference branch to the pmos diode, its decap and its pull-up
CWvbp VBP VSS 4.5f
* 10 um from the timer sink to its capacitor and the run gate
CWtimer timer VSS 1.5f
* 10 um from the run gate to the snap device
CWenr ENR VSS 1.5f
.ends nutrec_bias
