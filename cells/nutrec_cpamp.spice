.subckt nutrec_cpamp VDD VSS VBN VBP PLOAD INP INN OUT

* tail
* 0.5 uA, half a VBN unit
XMtail tail VBN VSS VSS sg13_lv_nmos w=1.5u l=4u as=0.51p ad=0.51p ps=3.68u pd=3.68u

* input pair
* gm/ID 31 at L 1u: 0.025 uA/um, so the tail stays above 0.15 V with the inputs at the floor clamp
XMinn fold_n INN tail VSS sg13_lv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMinp fold_p INP tail VSS sg13_lv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u

* fold sources
* half the VBP diode's W/L, 0.55 uA
XMsrcn fold_n VBP VDD VDD sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMsrcp fold_p VBP VDD VDD sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* fold cascodes
* gates on VBP with eight times the source's W/L, so the pair's drains sit within 0.14 V of VDD
XMcasn mirror VBP fold_n VDD sg13_lv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMcasp drive VBP fold_p VDD sg13_lv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* mirror
* gm/ID 26 at L 2u: 0.11 uA/um. At L 6u the offset fell from 10 to 8 mV (ff), and the
* mirror pole cost 10 degrees of phase margin.
XMmirn mirror mirror VSS VSS sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMmirp drive mirror VSS VSS sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* output stage
* Three loads on the pump's up-mirror line carry 1.5 times the pump current, so the
* stage sources the down current while UP is held at every VCTRL.
XMload1 OUT PLOAD VDD VDD sg13_lv_pmos w=5u l=2u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMload2 OUT PLOAD VDD VDD sg13_lv_pmos w=5u l=2u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMload3 OUT PLOAD VDD VDD sg13_lv_pmos w=5u l=2u as=1.7p ad=1.7p ps=10.68u pd=10.68u
* One VBP unit, about 1.1 uA, keeps the driver's gm with UP held near the top, where the
* loads exceed DUMP's down current by only half a pump current (0.34 uA at ss, VDD - 0.12 V).
* Without it the margin fell to 12 degrees there.
XMoutbias OUT VBP VDD VDD sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* Sinks the loads' and the unit's current less DUMP's, 2.5 pump currents and the unit with
* DN held at the floor. With UP held near the top its gate sits at 0.16 V (ff). A narrower
* driver for a higher gate cost 20 degrees.
XMdrive OUT drive VSS VSS sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* compensation
* 0.29 pF sets the unity-gain frequency at 3 to 7 MHz
XCc zero OUT cap_cmim w=14u l=14u
* 41 kOhm, above 1/gm of the driver, puts the zero in the left half plane
XRz drive zero VSS rppd w=0.5u l=80u

* wire loads at 0.15 fF/um of metal1 or metal2 (the kit's Magic extraction rules, one neighbour at twice the minimum spacing)
* 20 um from the pair's sources to the tail
CWtail tail VSS 3f
* 20 um each from a pair drain to its fold source and cascode
CWfold_n fold_n VSS 3f
CWfold_p fold_p VSS 3f
* 20 um from the cascodes to the mirror
CWmirror mirror VSS 3f
* 30 um from the cascodes and the mirror to the driver's gate and the zero resistor
CWdrive drive VSS 4.5f
* 10 um from the zero resistor to the capacitor
CWzero zero VSS 1.5f
* 30 um along the three loads to the driver and the capacitor
CWout OUT VSS 4.5f
* 40 um along the fold sources and cascodes
CWvbp VBP VSS 6f
* 30 um along the three loads
CWpload PLOAD VSS 4.5f

.ends nutrec_cpamp
