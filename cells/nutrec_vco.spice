.subckt nutrec_vco VDD VSS VCTRL VBN EN CK CKB
* comparator bias, shared by both comparators
Xbias VDD VSS VBN pa pc vcl nutrec_cmpbias

* sink cascode gate: VBN plus the cascode's own gate-source voltage, so the
* sink units sit at the VBN diode's drain voltage at every corner
* 0.5 uA from one fold-source unit
XPcb vbnc pa VDD VDD sg13_lv_pmos w=2.5u l=0.5u as=0.85p ad=0.85p ps=5.68u pd=5.68u
* copy of XNcas at its density: 1 uA/um, gm/ID 21 at L 0.5u
XNcb vbnc vbnc stack VSS sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* half a VBN unit at 0.5 uA: same density as a unit
XNstack stack stack VSS VSS sg13_lv_nmos w=0.75u l=2u as=0.26p ad=0.26p ps=2.18u pd=2.18u

* Iref sink, four VBN units: gm/ID 16.6 at L 2u, 0.67 uA/um, 4 uA
XNsink1 sink VBN VSS VSS sg13_lv_nmos w=1.5u l=2u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XNsink2 sink VBN VSS VSS sg13_lv_nmos w=1.5u l=2u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XNsink3 sink VBN VSS VSS sg13_lv_nmos w=1.5u l=2u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XNsink4 sink VBN VSS VSS sg13_lv_nmos w=1.5u l=2u as=0.51p ad=0.51p ps=3.68u pd=3.68u
* sink cascode: gm/ID 21 at L 0.5u, 1 uA/um; holds Iref flat over the ramp
XNcas steer vbnc sink VSS sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* steering switches: minimum length, under 10 mV drop at 4 uA
XNsteera rampa ga steer VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNsteerb rampb gb steer VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* recharge switches: 0.5 pF back to VDD in a few ns
XPrecha rampa ga VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPrechb rampb gb VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ramp capacitors: four 8.7u x 8.7u cap_cmim units a node (115 fF each), separate
* instances so that CA and CB can be interleaved; with the comparator input,
* switches and wiring each node holds about 0.5 pF, so T0 = 2C/Iref is near 250 ns/V
* (265 ns/V at tt once drawn)
XCa1 rampa VSS cap_cmim w=8.7u l=8.7u
XCa2 rampa VSS cap_cmim w=8.7u l=8.7u
XCa3 rampa VSS cap_cmim w=8.7u l=8.7u
XCa4 rampa VSS cap_cmim w=8.7u l=8.7u
XCb1 rampb VSS cap_cmim w=8.7u l=8.7u
XCb2 rampb VSS cap_cmim w=8.7u l=8.7u
XCb3 rampb VSS cap_cmim w=8.7u l=8.7u
XCb4 rampb VSS cap_cmim w=8.7u l=8.7u

* no wire-load estimates: the drawn layout's extraction gives this cell's wiring
* (each ramp node about 45 fF, VCTRL about 20 fF)

* comparators, identical
XcmpA VDD VSS rampa VCTRL VBN pa pc vcl runa runb tripa nutrec_cmp
XcmpB VDD VSS rampb VCTRL VBN pa pc vcl runb runa tripb nutrec_cmp

Xlatch VDD VSS EN tripa tripb ga gb runa runb CK CKB nutrec_srlatch
.ends nutrec_vco
