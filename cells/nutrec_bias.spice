.subckt nutrec_bias VDD VSS IBIAS EN VBN VBP
* EN is not connected. The bias must stay up while EN is low, because the
* preset driver runs from it then.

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
XRline IBIAS VBN VSS rppd w=0.5u l=10u
* 18u x 18u at 1.5 fF/um2: 0.49 pF
XCvbn VBN VSS cap_cmim w=18u l=18u

* pmos reference branch
* One VBN unit. Its drain sits at VBP, 0.2 to 0.7 V above the diodes, so it
* carries 1.1 to 1.2 uA (gm/gds 41 at L 2u).
XNref VBP VBN VSS VSS sg13_lv_nmos w=1.5u l=2u as=0.51p ad=0.51p ps=3.68u pd=3.68u
* unit: gm/ID 15 at L 2u, 0.25 uA/um, so 1 uA in W 4u
XPdiode VBP VBP VDD VDD sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* 18u x 18u: 0.49 pF to VDD
XCvbp VBP VDD cap_cmim w=18u l=18u

* wire loads at 0.15 fF/um of metal1 or metal2 (the kit's Magic extraction rules, one neighbour at twice the minimum spacing)
* the pins' runs inside the cell; the top level carries those between blocks
* 20 um across the five diode units to the line resistor
CWibias IBIAS VSS 3f
* 30 um from the resistor past the decap to the reference branch
CWvbn VBN VSS 4.5f
* 30 um from the reference branch to the pmos diode and its decap
CWvbp VBP VSS 4.5f
.ends nutrec_bias
