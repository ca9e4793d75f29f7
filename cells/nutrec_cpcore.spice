.subckt nutrec_cpcore VDD VSS UP UPB DN DNB EN VBN VBP VCTRL VFILT DUMP PBIAS

* V-to-I
* The master sink in nutrec_vtoi carries (VDD - VCTRL)/Rg and sets GATE for the sinks below.
Xvtoi VDD VSS en_b VBN VBP VCTRL gate nutrec_vtoi

* down sink
* the master's pair on GATE, drain at VCTRL or the DUMP node as the master's is at VCTRL
XMdownc down_drain gate down_mid VSS sg13_lv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMdownb down_mid gate VSS VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* up mirror
* the master's pair again, into the pmos diode
XMcopyc PBIAS gate copy_mid VSS sg13_lv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMcopyb copy_mid gate VSS VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* L 4u keeps the up current within 3.5% of the diode's from 0.12 V to 0.9 V across the
* source, W/L 2.5 a unit for weak inversion at 0.35 uA (ss, VDD - 0.12 V)
XMdiode1 PBIAS PBIAS VDD VDD sg13_lv_pmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMdiode2 PBIAS PBIAS VDD VDD sg13_lv_pmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMup1 up_drain PBIAS VDD VDD sg13_lv_pmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMup2 up_drain PBIAS VDD VDD sg13_lv_pmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u

* steering switches
* Minimum length for low feedthrough, under 10 mV of drop at the top of the window. The
* PFD's complementary outputs drive them directly: EN low resets the PFD, which parks both
* sources on DUMP.
XMupout VCTRL UPB up_drain VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMupdump DUMP UP up_drain VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMdownout VCTRL DN down_drain VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMdowndump DUMP DNB down_drain VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* standby drive
Xenb en_b EN VDD VSS sg13g2_inv_1

* ceiling clamp
* A pmos copy of half the up current holds ceiling near VDD against a VBN reference of
* about 0.35 uA. Where VCTRL comes within about 0.11 V of VDD the reference wins, the
* diode on VFILT takes the difference and its mirror draws eight times that from VFILT,
* so UP is held 0.08 to 0.10 V below VDD. On VFILT the clamp's loop crosses over near
* 0.15 MHz, below the V-to-I and the pbias pole; on VCTRL it crossed at a few MHz and
* oscillated. Off, the diode and mirror have their gates above their sources and leak
* under 1 nA (ff, 105 C).
XMceilcopy ceiling PBIAS VDD VDD sg13_lv_pmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMceilref ceiling VBN VSS VSS sg13_lv_nmos w=0.8u l=4.4u as=0.27p ad=0.27p ps=2.28u pd=2.28u
XMceildiode ceiling ceiling VFILT VDD sg13_lv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMceil VSS ceiling VFILT VDD sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMceiloff ceiling EN VDD VDD sg13_lv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* 1 pF holds ceiling up for about 2 us after EN rises, while the V-to-I and pbias start.
* Without it the reference won that race and the clamp took 74 mV off the preset (tt).
XCceil ceiling VDD cap_cmim w=26u l=26u

* floor clamp
* The clamp level is the sense device's VGS at the VBP load's current. The sense gate is
* small because gate tunnelling at VCTRL near VDD is the pump's largest leak.
XMsense clamp_gate VCTRL VSS VSS sg13_lv_nmos w=0.3u l=4.8u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMsenseload clamp_gate VBP VDD VDD sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* follower, sources the down current at the floor, up to 7 uA (ff)
XMclamp VDD clamp_gate VCTRL VSS sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* wire loads at 0.15 fF/um of metal1 or metal2 (the kit's Magic extraction rules, one neighbour at twice the minimum spacing)
* source side
* 50 um from the V-to-I along the two sink pairs
CWgate gate VSS 7.5f
* 60 um from the diodes along the up sources and the ceiling copy to the amplifier's loads
CWpbias PBIAS VSS 9f
* 30 um from the up sources to the two up switches
CWup_drain up_drain VSS 4.5f
* 20 um from the down sink to the two down switches
CWdown_drain down_drain VSS 3f
* 10 um each inside a sink pair
CWdown_mid down_mid VSS 1.5f
CWcopy_mid copy_mid VSS 1.5f

* switch side
* 50 um from the four switches to the amplifier's output
CWdump DUMP VSS 7.5f
* 60 um past the switches, the amplifier's and V-to-I's inputs, the clamps and the preset switches
CWvctrl VCTRL VSS 9f
* 60 um along the V-to-I's and the amplifier's tails
CWvbn VBN VSS 9f
* 60 um along the fold sources and the clamps' loads
CWvbp VBP VSS 9f
* 20 um from the pins to the four switches
CWup UP VSS 3f
CWupb UPB VSS 3f
CWdn DN VSS 3f
CWdnb DNB VSS 3f
* 30 um from the pin to the inverter and the ceiling's standby pull-up
CWen EN VSS 4.5f
* 40 um from the inverter to the V-to-I's standby pull-down
CWen_b en_b VSS 6f
* 10 um from the sense device to its load and the follower
CWclamp_gate clamp_gate VSS 1.5f
* 20 um from the ceiling copy to its reference, diode and mirror
CWceiling ceiling VSS 3f
* 40 um from the pin to the ceiling diode and mirror
CWvfilt VFILT VSS 6f

.ends nutrec_cpcore
