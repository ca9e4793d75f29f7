.subckt nutrec_cpamp VDD VSS VBN PBIAS INP INN OUT

* tail
* 0.5 uA, the pump's sink unit at half width, gm/ID 30 at L 0.5u: 0.042 uA/um
XMtail tail VBN tail_mid VSS sg13_lv_nmos w=6u l=0.5u as=2.04p ad=2.04p ps=12.68u pd=12.68u
* gm/ID 17 at L 2u: 0.59 uA/um
XMtailb tail_mid VBN VSS VSS sg13_lv_nmos w=0.85u l=2u as=0.289p ad=0.289p ps=2.38u pd=2.38u

* input pair
* gm/ID 31 at L 1u: 0.025 uA/um, so the tail stays 0.2 V up with the inputs at 0.45 V (ss)
XMinn fold_n INN tail VSS sg13_lv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMinp fold_p INP tail VSS sg13_lv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u

* fold sources
* the pump's pmos unit, gm/ID 23 at L 2u: 0.0625 uA/um
XMsrcn fold_n PBIAS VDD VDD sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMsrcp fold_p PBIAS VDD VDD sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* fold cascodes
* Gates on PBIAS with four times the source's W/L, so about 70 mV is left across each source
* and the pair's drains sit within 0.1 V of VDD. gm/ID 30 at L 0.5u: 0.014 uA/um
XMcasn1 mirror PBIAS fold_n VDD sg13_lv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMcasn2 mirror PBIAS fold_n VDD sg13_lv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMcasp1 drive PBIAS fold_p VDD sg13_lv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMcasp2 drive PBIAS fold_p VDD sg13_lv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* mirror
* gm/ID 26 at L 2u: 0.11 uA/um
XMmirn mirror mirror VSS VSS sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMmirp drive mirror VSS VSS sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* output stage
* five pmos units, 2.5 uA, enough to source the down current while UP is held
XMload1 OUT PBIAS VDD VDD sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMload2 OUT PBIAS VDD VDD sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMload3 OUT PBIAS VDD VDD sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMload4 OUT PBIAS VDD VDD sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMload5 OUT PBIAS VDD VDD sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
* Narrow for a gate 0.3 V up, so the mirror stays saturated when UP is held and the driver
* drops to 0.5 uA (ff). gm/ID 17 at L 1u: 1.25 uA/um
XMdrive OUT drive VSS VSS sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* compensation
* 0.2 pF sets the unity-gain frequency near 4 MHz
XCc zero OUT cap_cmim w=11.5u l=11.5u
* 41 kOhm, above 1/gm of the driver, puts the zero in the left half plane
XRz drive zero VSS rppd w=0.5u l=80u

* wire loads at 0.15 fF/um of metal1 or metal2 (the kit's Magic extraction rules, one neighbour at twice the minimum spacing)
* 20 um from the pair's sources to the tail
CWtail tail VSS 3f
* 10 um inside the tail stack
CWtail_mid tail_mid VSS 1.5f
* 20 um each from a pair drain to its fold source and cascodes
CWfold_n fold_n VSS 3f
CWfold_p fold_p VSS 3f
* 20 um from the cascodes to the mirror
CWmirror mirror VSS 3f
* 30 um from the cascodes and the mirror to the driver's gate and the zero resistor
CWdrive drive VSS 4.5f
* 10 um from the zero resistor to the capacitor
CWzero zero VSS 1.5f
* 30 um along the five loads to the driver and the capacitor
CWout OUT VSS 4.5f
* 60 um along the fold sources, the four cascodes and the five loads
CWpbias PBIAS VSS 9f

.ends nutrec_cpamp
