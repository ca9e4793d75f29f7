.subckt nutrec_cmp VDD VSS INP INN VBN PA PC VCL HOLDN DROP OUT
* tail, two VBN units: gm/ID 16.6 at L 2u, 0.67 uA/um, 1 uA each
XNtail1 tail VBN VSS VSS sg13_lv_nmos w=1.5u l=2u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XNtail2 tail VBN VSS VSS sg13_lv_nmos w=1.5u l=2u as=0.51p ad=0.51p ps=3.68u pd=3.68u

* input pair: 10 um2 each for matching, gm/ID 28 at L 1u, 0.1 uA/um
* the ramp side needs no load, so its drain goes straight to VDD
XNinp VDD INP tail VSS sg13_lv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XNinn fold INN tail VSS sg13_lv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u

* fold sources, 3 x 0.5 uA: gm/ID 24 at L 0.5u, 0.19 uA/um, low saturation voltage
XPsrc1 fold PA VDD VDD sg13_lv_pmos w=2.5u l=0.5u as=0.85p ad=0.85p ps=5.68u pd=5.68u
XPsrc2 fold PA VDD VDD sg13_lv_pmos w=2.5u l=0.5u as=0.85p ad=0.85p ps=5.68u pd=5.68u
XPsrc3 fold PA VDD VDD sg13_lv_pmos w=2.5u l=0.5u as=0.85p ad=0.85p ps=5.68u pd=5.68u

* folding cascode: short channel keeps the gate capacitance off the fold node
XPcas first PC fold VDD sg13_lv_pmos w=2u l=0.2u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* first-stage sink, 0.87 uA from VBN
* Sized above 1.5 uA minus half the tail on purpose: the trip then leads the
* crossing by 20 to 30 mV, which cancels most of the 6.5 ns lag of the pair and
* the clamped first stage on the 8 mV/ns ramp.
XNsink first VBN VSS VSS sg13_lv_nmos w=1.3u l=2u as=0.44p ad=0.44p ps=3.28u pd=3.28u

* swing clamp: holds the first stage about 0.1 V above the threshold of XPgain
* before the crossing, gm/ID 18 at L 0.5u with the idle 0.6 uA
XPclamp clamp VCL first VDD sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* second stage: gm/ID 19 at L 0.5u, 0.5 uA/um at its threshold; small for the first-stage load
XPgain OUT first VDD VDD sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* second-stage load, half a VBN unit: 0.5 uA
XNload OUT VBN VSS VSS sg13_lv_nmos w=0.75u l=2u as=0.26p ad=0.26p ps=2.18u pd=2.18u

* phase reset: outside its own phase (HOLDN low, DROP high) the first stage is
* pulled to VDD with the clamp opened, and OUT to VSS. The comparator then
* starts every phase untripped instead of waiting for the first stage and the
* 0.5 uA load to recover, which capped the frequency below 20 MHz at ss.
* minimum size: only has to outpull the 0.87 uA sink
XPhold first HOLDN VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* clamp foot switch, wide enough to add no drop at 0.6 uA
XNclampon clamp HOLDN VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* minimum size: discharges a few fF
XNdrop OUT DROP VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends nutrec_cmp

.subckt nutrec_cmpbias VDD VSS VBN PA PC VCL
* fold-source gate and cascode gate from one 1 uA branch

* two fold-source units: gm/ID 24 at L 0.5u, 0.19 uA/um
XPref1 PA PA VDD VDD sg13_lv_pmos w=2.5u l=0.5u as=0.85p ad=0.85p ps=5.68u pd=5.68u
XPref2 PA PA VDD VDD sg13_lv_pmos w=2.5u l=0.5u as=0.85p ad=0.85p ps=5.68u pd=5.68u
* 120 squares of rhigh: 0.22 V at 1 uA, which sets the fold node near VDD - 0.15 V
XRcas PA PC VSS rhigh w=0.5u l=60u
* VBN unit, 1 uA
XNref PC VBN VSS VSS sg13_lv_nmos w=1.5u l=2u as=0.51p ad=0.51p ps=3.68u pd=3.68u

* clamp level: a copy of XPgain at its threshold current, then a wide diode
* 0.1 V below the clamp device, so the clamp tracks the threshold over corners
XPrep rep rep VDD VDD sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* gm/ID above 25 at L 0.5u, 0.03 uA/um
XPlev VCL VCL rep VDD sg13_lv_pmos w=16u l=0.5u as=5.44p ad=5.44p ps=32.68u pd=32.68u
* half a VBN unit: 0.5 uA
XNlev VCL VBN VSS VSS sg13_lv_nmos w=0.75u l=2u as=0.26p ad=0.26p ps=2.18u pd=2.18u

.ends nutrec_cmpbias
