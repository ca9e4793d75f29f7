.subckt nutrec_cp VDD VSS UP UPB DN DNB EN VBN VBP VBNA VCTRL VFILT

* local pmos bias
* The bias and down sinks are each a unit under a wide device on the same gate. The upper device
* holds the unit's drain near 0.1 V, so its current moves about 2% from 0.45 V to VDD.
* gm/ID 30 at L 0.5u: 0.083 uA/um
XMbiasc pbias VBN bias_mid VSS sg13_lv_nmos w=12u l=0.5u as=4.08p ad=4.08p ps=24.68u pd=24.68u
* 1 uA, gm/ID 17 at L 2u: 0.59 uA/um
XMbiasb bias_mid VBN VSS VSS sg13_lv_nmos w=1.7u l=2u as=0.578p ad=0.578p ps=4.08u pd=4.08u
* pmos unit, 0.5 uA, gm/ID 23 at L 2u: 0.0625 uA/um, weak inversion for the up source's headroom
XMbiasd1 pbias pbias VDD VDD sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMbiasd2 pbias pbias VDD VDD sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* up source
* Four pmos units give 2 uA and lose under 5% down to 0.11 V across them. Keep each pmos
* instance at 10 um or less, because the kit model loses current above about 16 um.
XMup1 up_drain pbias VDD VDD sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMup2 up_drain pbias VDD VDD sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMup3 up_drain pbias VDD VDD sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMup4 up_drain pbias VDD VDD sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* down sink
* two copies of the bias sink, 2 uA
XMdown1c down_drain VBN down_mid1 VSS sg13_lv_nmos w=12u l=0.5u as=4.08p ad=4.08p ps=24.68u pd=24.68u
XMdown1b down_mid1 VBN VSS VSS sg13_lv_nmos w=1.7u l=2u as=0.578p ad=0.578p ps=4.08u pd=4.08u
XMdown2c down_drain VBN down_mid2 VSS sg13_lv_nmos w=12u l=0.5u as=4.08p ad=4.08p ps=24.68u pd=24.68u
XMdown2b down_mid2 VBN VSS VSS sg13_lv_nmos w=1.7u l=2u as=0.578p ad=0.578p ps=4.08u pd=4.08u

* steering switches
* minimum length, under 10 mV at 2 uA, small for low feedthrough
XMupout VCTRL up_out_b up_drain VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMupdump dump up_dump_b up_drain VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMdownout VCTRL down_out down_drain VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMdowndump dump down_dump down_drain VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* switch drive
Xenb en_b EN VDD VSS sg13g2_inv_1
Xupout up_out_b UP EN VDD VSS sg13g2_nand2_1
Xupdump up_dump_b UPB en_b VDD VSS sg13g2_nor2_1
Xdownout down_out DNB en_b VDD VSS sg13g2_nor2_1
Xdowndump down_dump DN EN VDD VSS sg13g2_nand2_1

* dump amplifier
Xamp VDD VSS VBN pbias VCTRL dump dump nutrec_cpamp

* floor clamp
* The clamp level is the sense device's VGS at the VBP unit's current, 0.43 V at ss,
* 0.37 V at tt and 0.33 V at ff. Move it with this length (about 0.39 V at 4u and 0.45 V at 12u, ss).
XMsense clamp_gate VCTRL VSS VSS sg13_lv_nmos w=0.5u l=8u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* a quarter of the VBP unit
XMsenseload clamp_gate VBP VDD VDD sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* follower, sources the 2 uA down current with its gate 0.23 V under VDD at ss
XMclamp VDD clamp_gate VCTRL VSS sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* preset, on the always-on bias line
Xpreset VDD VSS EN VBNA VCTRL VFILT nutrec_preset

* wire loads at 0.15 fF/um of metal1 or metal2 (the kit's Magic extraction rules, one neighbour at twice the minimum spacing)
* source side
* 40 um from the pmos diodes along the four up sources to the amplifier
CWpbias pbias VSS 6f
* 30 um from the four up sources to the two up switches
CWup_drain up_drain VSS 4.5f
* 20 um from the down cascodes to the two down switches
CWdown_drain down_drain VSS 3f
* 10 um each inside a sink stack
CWbias_mid bias_mid VSS 1.5f
CWdown_mid1 down_mid1 VSS 1.5f
CWdown_mid2 down_mid2 VSS 1.5f

* switch side
* 50 um from the four switches to the amplifier's output
CWdump dump VSS 7.5f
* 40 um past the switches, the amplifier's input, the clamp and the preset switches
CWvctrl VCTRL VSS 6f
* 60 um along the sinks and the amplifier's tail
CWvbn VBN VSS 9f
* 10 um from each gate to its switch
CWup_out_b up_out_b VSS 1.5f
CWup_dump_b up_dump_b VSS 1.5f
CWdown_out down_out VSS 1.5f
CWdown_dump down_dump VSS 1.5f
* 20 um to the inverter and the two nand gates
CWen EN VSS 3f
* 40 um from the inverter to the gates
CWen_b en_b VSS 6f
* 10 um from the sense device to its load and the follower
CWclamp_gate clamp_gate VSS 1.5f

.ends nutrec_cp
