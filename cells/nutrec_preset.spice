.subckt nutrec_preset VDD VSS EN VBNA VCTRL VFILT
* Only VFILT is driven. VCTRL follows it through the filter's 80 kOhm, and the pump's
* and VCO's leakage on VCTRL (under 10 nA at 105 C) moves it by under 1 mV.

* enable
Xenb en_b EN VDD VSS sg13g2_inv_1
* every VBNA sink stands on this switch, so EN high draws nothing
XMfoot foot en_b VSS VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* preset reference
* One sink unit, 62 nA at tt, through 4.9 MOhm of rppd puts REF at VDD - 0.30 V. The
* resistor is ten instances, so that the model spreads its 0.9 pF along the line as the
* drawn resistor does; one instance puts half of it on REF.
XRpre1 VDD rpre1 VSS rppd w=0.5u l=95u b=9
XRpre2 rpre1 rpre2 VSS rppd w=0.5u l=95u b=9
XRpre3 rpre2 rpre3 VSS rppd w=0.5u l=95u b=9
XRpre4 rpre3 rpre4 VSS rppd w=0.5u l=95u b=9
XRpre5 rpre4 rpre5 VSS rppd w=0.5u l=95u b=9
XRpre6 rpre5 rpre6 VSS rppd w=0.5u l=95u b=9
XRpre7 rpre6 rpre7 VSS rppd w=0.5u l=95u b=9
XRpre8 rpre7 rpre8 VSS rppd w=0.5u l=95u b=9
XRpre9 rpre8 rpre9 VSS rppd w=0.5u l=95u b=9
XRpre10 rpre9 ref VSS rppd w=0.5u l=95u b=9
* replica of the pull-down detector, at the unit's current
XMrd ref gd gd VDD sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* Cascode on the unit's own gate, because the unit's drain would follow REF over the
* supply range. 160 times the unit's W/L at L 1u; a 1 um by 0.5 um cascode left the
* unit in triode at ss and lost 44% of the current.
XMcas gd VBNA sink VSS sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* sink unit, W 0.5u at L 20u; the tail and the bleed are the same unit
XMsink sink VBNA foot VSS sg13_lv_nmos w=0.5u l=20u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* error pair
* weak inversion, L 4u for a small offset from the 0.13 V between the two drains
XMtail tail VBNA foot VSS sg13_lv_nmos w=0.5u l=20u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM1 pd VFILT tail VSS sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM2 x ref tail VSS sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* Tail boost: a copy of the pull-up diode's current is returned to the tail at 0.9, so
* the pair carries up to ten times its rest current while VFILT is far below REF.
* Short devices, because a long one leaks tens of nA into the tail at 105 C.
XMna va va VSS VSS sg13_lv_nmos w=0.33u l=0.13u as=0.1122p ad=0.1122p ps=1.34u pd=1.34u
XMta tail va VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* pull-up
* The bleed returns 1.15 times the VFILT side's current to the REF side, so the
* pull-up diode carries nothing until VFILT is 2 to 4 mV under REF.
XMpd pd pd VDD VDD sg13_lv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMpk x pd VDD VDD sg13_lv_pmos w=2.3u l=4u as=0.782p ad=0.782p ps=5.28u pd=5.28u
XMpu x x VDD VDD sg13_lv_pmos w=0.15u l=0.2u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMpa va x VDD VDD sg13_lv_pmos w=0.15u l=0.2u as=0.051p ad=0.051p ps=0.98u pd=0.98u
* Nominally 67 times the diode; the narrow diode makes it 30 at ff and 190 at ss.
* L 0.2u keeps its gate, and with it the turn-off lag, small.
XMpout VFILT x VDD VDD sg13_lv_pmos w=10u l=0.2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
* clamps while EN is high
XMxoff x en_b VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* With the sink off, the replica carries nothing and gd would float low enough to turn
* the detector on, so gd is pulled to VDD while EN is high.
XMgdoff gd en_b VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* pull-down
* The detector runs at 0.85 of the replica's current with VFILT at REF, and its current
* grows e-fold every 30 mV above. The bleed unit takes all of it until VFILT is a few mV
* over REF at tt and ss; at ff the two meet near REF.
XMdd z gd VFILT VDD sg13_lv_pmos w=0.85u l=4u as=0.289p ad=0.289p ps=2.38u pd=2.38u
XMbl z VBNA foot VSS sg13_lv_nmos w=0.5u l=20u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* Diode and output are stacks of three short devices. A single short device conducts
* at the few Ut that the bleed leaves on z at 105 C, and the output's 1 V of drain
* lowers its threshold further; together about 100 nA of standby current at ff.
XMn3 z z zmid VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMn3mid zmid z zlow VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMn3foot zlow z VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
* 60 times the diode stack
XMnout VFILT z nmid VSS sg13_lv_nmos w=9u l=0.13u as=3.06p ad=3.06p ps=18.68u pd=18.68u
XMnmid nmid z nlow VSS sg13_lv_nmos w=9u l=0.13u as=3.06p ad=3.06p ps=18.68u pd=18.68u
XMnfoot nlow z VSS VSS sg13_lv_nmos w=9u l=0.13u as=3.06p ad=3.06p ps=18.68u pd=18.68u
* clamp while EN is high
XMzoff z EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* wire loads at 0.15 fF/um of metal1 or metal2 (the kit's Magic extraction rules, one neighbour at twice the minimum spacing)
* 20 um from the resistor to the pair and the replica
CWref ref VSS 3f
* 2 um between resistor segments
CWrpre1 rpre1 VSS 0.3f
CWrpre2 rpre2 VSS 0.3f
CWrpre3 rpre3 VSS 0.3f
CWrpre4 rpre4 VSS 0.3f
CWrpre5 rpre5 VSS 0.3f
CWrpre6 rpre6 VSS 0.3f
CWrpre7 rpre7 VSS 0.3f
CWrpre8 rpre8 VSS 0.3f
CWrpre9 rpre9 VSS 0.3f
* 20 um from the replica to the cascode and the detector
CWgd gd VSS 3f
* 10 um inside the reference sink
CWsink sink VSS 1.5f
* 30 um along the three sinks to the foot switch
CWfoot foot VSS 4.5f
* 20 um from the pair to the tail unit and the boost
CWtail tail VSS 3f
* 20 um from the pair to its diode and the bleed's gate
CWpd pd VSS 3f
* 30 um from the pair past the bleed, the diodes and the clamp to the output
CWx x VSS 4.5f
* 10 um from the boost diode to the boost device
CWva va VSS 1.5f
* 30 um from the detector past the bleed and the diode stack to the output stack
CWz z VSS 4.5f
* 5 um inside each stack
CWzmid zmid VSS 0.75f
CWzlow zlow VSS 0.75f
CWnmid nmid VSS 0.75f
CWnlow nlow VSS 0.75f
* 20 um from the inverter to its gates
CWen_b en_b VSS 3f

.ends nutrec_preset
