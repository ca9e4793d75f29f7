.subckt nutrec_vtoi VDD VSS ENB VBN VBP VCTRL GATE

* ramp-depth resistor
* 160 kOhm at tt, twice the filter's R in the same rppd width so that it follows R over the corners
XRg VDD sense VDD rppd w=1u l=155u b=3

* tail
* 0.5 uA, half a VBN unit
XMtail tail VBN VSS VSS sg13_lv_nmos w=1.5u l=4u as=0.51p ad=0.51p ps=3.68u pd=3.68u

* input pair
* gm/ID 31 at L 1u, so the tail stays above 0.15 V with VCTRL at the floor clamp
XMinp fold_p VCTRL tail VSS sg13_lv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMinn fold_n sense tail VSS sg13_lv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u

* fold sources
* half the VBP diode's W/L, 0.55 uA
XMsrcp fold_p VBP VDD VDD sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMsrcn fold_n VBP VDD VDD sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* fold cascodes
* gates on VBP with eight times the source's W/L, which leaves 0.09 to 0.14 V across each source
XMcasp GATE VBP fold_p VDD sg13_lv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMcasn mirror VBP fold_n VDD sg13_lv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* mirror
* Long, because GATE sits 0.1 to 0.5 V above the diode: at L 2u the offset reached 18 mV (ff).
XMmirn mirror mirror VSS VSS sg13_lv_nmos w=2u l=6u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMmirp GATE mirror VSS VSS sg13_lv_nmos w=2u l=6u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* master sink
* The pump's sinks repeat this pair on GATE: a wide short device over a narrow long one,
* which holds the copies within 1% of each other with their drains 0.45 V to VDD apart.
XMmasterc sense GATE master_mid VSS sg13_lv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMmasterb master_mid GATE VSS VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* compensation
* Miller from the sense node to GATE: 0.38 pF puts the loop's unity gain at 1.4 to 9 MHz.
* About 130 kOhm of rhigh, above 1/gm of the master at its smallest current, keeps the zero
* in the left half plane. Larger, it cost 25 degrees at ss, where rhigh is high.
XCc zero sense cap_cmim w=16u l=16u
XRz GATE zero VSS rhigh w=0.5u l=45u

* standby
XMoff GATE ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* wire loads at 0.15 fF/um of metal1 or metal2 (the kit's Magic extraction rules, one neighbour at twice the minimum spacing)
* 30 um from the resistor to the master and the pair
CWsense sense VSS 4.5f
* 20 um from the pair's sources to the tail
CWtail tail VSS 3f
* 20 um each from a pair drain to its fold source and cascode
CWfold_p fold_p VSS 3f
CWfold_n fold_n VSS 3f
* 20 um from the cascode to the mirror
CWmirror mirror VSS 3f
* 20 um from the capacitor to the zero resistor
CWzero zero VSS 3f
* 40 um along the fold sources and cascodes
CWvbp VBP VSS 6f

.ends nutrec_vtoi
