.subckt nutrec_preset VDD VSS EN VBNA VCTRL VFILT
* Only VFILT is driven. VCTRL follows it through the filter's 80 kOhm.
* The reference stays biased while EN is high, so it is settled when EN falls.

* enable
Xenb en_b EN VDD VSS sg13g2_inv_1

* preset reference
* Two sink units through 2.4 MOhm of rppd (4.7 mm at 0.5 um) put REF at VDD - 0.30 V,
* the level of the earlier single unit through 4.9 MOhm at every corner. The resistor is
* four segments, so that the model spreads its capacitance along the line.
XRpre1 VDD rpre1 VSS rppd w=0.5u l=117u b=9
XRpre2 rpre1 rpre2 VSS rppd w=0.5u l=117u b=9
XRpre3 rpre2 rpre3 VSS rppd w=0.5u l=117u b=9
XRpre4 rpre3 ref VSS rppd w=0.5u l=117u b=9
* Replica of the detector, five of its fingers. The detector and the pair are small,
* because their gate capacitance couples VFILT's slew into REF: with 12 um2 of detector
* REF fell 67 mV as VFILT came down from VDD, and took 3 us to return through Rpre.
XMrd ref gd gd VDD sg13_lv_pmos w=2.5u l=1u ng=5 as=0.85p ad=0.85p ps=8.4u pd=8.4u
* self-cascode, because the sink's drain would follow REF over the supply range
XMcas gd VBNA sink VSS sg13_lv_nmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u
* two fingers of the sink unit, W 0.5u at L 20u, 62 nA at tt
XMsink sink VBNA VSS VSS sg13_lv_nmos w=1u l=20u ng=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* error pair
* 42 nA at tt. A wide long device on VBNA gives 40% more at ss and 20% less at ff, where
* a sink unit moves by 15% and 10%: the pull-up is weakest at ss and the rest current
* highest at ff.
XMtail tail VBNA VSS VSS sg13_lv_nmos w=0.8u l=60u as=0.27p ad=0.27p ps=2.28u pd=2.28u
XM1 pd VFILT tail VSS sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM2 x ref tail VSS sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* Tail boost: a copy of the pull-up diode's current returns to the tail. The copy below
* carries 1.5 to 1.9 times the diode's current, so the boost latches the pull-up on while
* VFILT is below REF, and the pair lets it go as VFILT reaches REF. Short devices,
* because a long one leaks tens of nA into the tail at 105 C.
XMna va va VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=10 as=0.51p ad=0.51p ps=8.8u pd=8.8u
XMta tail va VSS VSS sg13_lv_nmos w=1.35u l=0.13u ng=9 as=0.459p ad=0.459p ps=7.9u pd=7.9u
* As EN falls, kick lifts va through this 0.1 pF and the boost pulls about 0.1 pC
* through the pair. Below REF it comes from x, which the tail alone takes 0.5 us to bring
* down to the diode's level; above REF it comes from pd, which holds x at VDD.
XCkick va kick cap_cmim w=8u l=8u
* kick driver
* As EN rises, kick falls through the long device in 50 to 80 ns, about a microamp that the
* clamp carries to VSS within a few millivolts. A fast fall drove va 0.9 V below VSS.
* wide, so kick is already rising as EN releases the clamp, whose charge would pull va under VSS
XMkp kick EN VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMkn kick EN kfoot VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* gate on VDD, so no edge couples through it into kick
XMkr kfoot VDD VSS VSS sg13_lv_nmos w=0.3u l=20u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* clamp while EN is high
XMvaoff va EN VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.68p ps=5.36u pd=2.68u

* pull-up
* The bleed returns 7/6 of the VFILT side's current to the REF side, so the pull-up
* diode carries nothing until VFILT is a few mV under REF.
XMpd pd pd VDD VDD sg13_lv_pmos w=3u l=1u ng=6 as=1.02p ad=1.02p ps=10.08u pd=10.08u
XMpk x pd VDD VDD sg13_lv_pmos w=3.5u l=1u ng=7 as=1.19p ad=1.19p ps=11.76u pd=11.76u
* Diode and output are stacks of three devices. At 105 C the bleed leaves x only 2 Ut
* under VDD, where a single output device conducts hundreds of nA.
XMpu x x xmid VDD sg13_lv_pmos w=0.5u l=0.2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMpu2 xmid x xtop VDD sg13_lv_pmos w=0.5u l=0.2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMpu3 xtop x VDD VDD sg13_lv_pmos w=0.5u l=0.2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* the boost's copy, one device of the stack's length, which has no stack effect
XMpa va x VDD VDD sg13_lv_pmos w=0.5u l=0.6u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* 40 fingers of the diode stack
XMpout VFILT x psrc VDD sg13_lv_pmos w=20u l=0.2u ng=40 as=6.8p ad=6.8p ps=67.2u pd=67.2u
XMpsw psrc x ptop VDD sg13_lv_pmos w=20u l=0.2u ng=40 as=6.8p ad=6.8p ps=67.2u pd=67.2u
XMptop ptop x pen VDD sg13_lv_pmos w=20u l=0.2u ng=40 as=6.8p ad=6.8p ps=67.2u pd=67.2u
* With EN high this switch is a fourth off device in the stack, which halves the
* output's leakage into VFILT at 105 C.
XMpen pen EN VDD VDD sg13_lv_pmos w=15u l=0.13u ng=10 as=5.1p ad=5.1p ps=36.8u pd=36.8u
* coarse pull-up
* While the pull-up diode carries more than about a unit, gc rises and a follower from
* VDD drives VFILT. It stops at VDD less a threshold, 30 to 250 mV under REF, and gc falls
* again as the diode's current does. Without it the pull-up took 2.4 us at ss.
XMcmp gc x VDD VDD sg13_lv_pmos w=0.5u l=0.2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* VBNA dips by up to 53 mV as EN opens the bias's pass device. A small gate and 20 fF on gc
* keep that from coupling gc below VSS, which a 10 um2 gate did by 54 mV.
XMcs gc VBNA VSS VSS sg13_lv_nmos w=0.15u l=6u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XCgc gc VSS cap_cmim w=3.6u l=3.6u
XMcoarse VDD gc VFILT VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* clamp while EN is high
XMxoff x en_b VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* pull-down
* The detector, one replica finger, runs at two fifths of a unit with VFILT at REF
* against a bleed of two units in series, so the diode stack carries nothing until VFILT
* is a few mV over REF. Its current grows e-fold every 26 to 43 mV above.
* opens while EN is high, so the detector then draws nothing from VFILT
XMdsw dsrc EN VFILT VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMdd z gd dsrc VDD sg13_lv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMbl z VBNA zbl VSS sg13_lv_nmos w=0.5u l=20u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMbl2 zbl VBNA VSS VSS sg13_lv_nmos w=0.5u l=20u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* Diode and output are stacks of three short devices. A single short device conducts
* at the few Ut that the bleed leaves on z at 105 C.
XMn3 z z zmid VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMn3mid zmid z zlow VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMn3foot zlow z VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* 50 fingers of the diode stack
XMnout VFILT z nmid VSS sg13_lv_nmos w=15u l=0.13u ng=50 as=5.1p ad=5.1p ps=64u pd=64u
XMnmid nmid z nlow VSS sg13_lv_nmos w=15u l=0.13u ng=50 as=5.1p ad=5.1p ps=64u pd=64u
XMnfoot nlow z VSS VSS sg13_lv_nmos w=15u l=0.13u ng=50 as=5.1p ad=5.1p ps=64u pd=64u
* clamp while EN is high
XMzoff z EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* wire loads at 0.15 fF/um of metal1 or metal2 (the kit's Magic extraction rules, one neighbour at twice the minimum spacing)
* 20 um from the resistor to the pair and the replica
CWref ref VSS 3f
* 2 um between resistor segments
CWrpre1 rpre1 VSS 0.3f
CWrpre2 rpre2 VSS 0.3f
CWrpre3 rpre3 VSS 0.3f
* 20 um from the replica to the cascode and the detector
CWgd gd VSS 3f
* 10 um inside the reference sink
CWsink sink VSS 1.5f
* 20 um from the pair to the tail and the boost
CWtail tail VSS 3f
* 20 um from the pair to its diode and the bleed's gate
CWpd pd VSS 3f
* 30 um from the pair past the bleed, the diodes and the clamp to the output
CWx x VSS 4.5f
* 10 um from the boost diode to the boost device
CWva va VSS 1.5f
* 10 um from the comparator to the follower
CWgc gc VSS 1.5f
* 5 um inside each stack
CWxmid xmid VSS 0.75f
CWxtop xtop VSS 0.75f
CWptop ptop VSS 0.75f
CWpen pen VSS 0.75f
CWpsrc psrc VSS 0.75f
* 10 um from the switch to the detector
CWdsrc dsrc VSS 1.5f
* 30 um from the detector past the bleed and the diode stack to the output stack
CWz z VSS 4.5f
* 5 um inside the bleed and each stack
CWzbl zbl VSS 0.75f
CWzmid zmid VSS 0.75f
CWzlow zlow VSS 0.75f
CWnmid nmid VSS 0.75f
CWnlow nlow VSS 0.75f
* 20 um from the inverter to the clamp
CWen_b en_b VSS 3f
* 10 um from the kick driver to the capacitor
CWkick kick VSS 1.5f

.ends nutrec_preset
