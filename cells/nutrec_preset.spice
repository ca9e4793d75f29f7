.subckt nutrec_preset VDD VSS EN VBNA VCTRL VFILT

* enable drive
Xenb en_b EN VDD VSS sg13g2_inv_1
Xenbuf en_buf en_b VDD VSS sg13g2_inv_1

* preset reference
* 70 uA through 4.3 kOhm gives VDD - 0.30 V at tt and settles C1 from a rail within 1.1 us (ss).
* The switches are wide at minimum length, and the top switch's drop is part of the 0.30 V.
XMpretop preset_top en_buf VDD VDD sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XRpre preset_top preset VSS rppd w=2u l=33u
XMpreen preset en_b preset_sink VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* eight units of five VBN units each, gm/ID 14 at L 2u: 1.2 uA/um
* One instance with m=8, because the units only set the preset current and need not match.
* It costs one model evaluation, and the kit scales its mismatch by 1/sqrt(m).
XMpre preset_sink VBNA VSS VSS sg13_lv_nmos w=7.5u l=2u m=8 as=2.55p ad=2.55p ps=15.68u pd=15.68u

* preset switches
* The pmos halves carry the final approach near VDD - 0.3 V, where the nmos halves are weak,
* and the nmos halves carry the start from VSS.
XMprefiltn VFILT en_b preset VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMprefiltp1 VFILT en_buf preset VDD sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMprefiltp2 VFILT en_buf preset VDD sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMprectrln VCTRL en_b preset VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMprectrlp VCTRL en_buf preset VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* wire loads at 0.15 fF/um of metal1 or metal2 (the kit's Magic extraction rules, one neighbour at twice the minimum spacing)
* 10 um from the top switch to the resistor
CWpreset_top preset_top VSS 1.5f
* 40 um from the resistor to the preset switches
CWpreset preset VSS 6f
* 40 um along the eight preset sinks
CWpreset_sink preset_sink VSS 6f
* 20 um from each inverter to its gates
CWen_b en_b VSS 3f
CWen_buf en_buf VSS 3f

.ends nutrec_preset
