cp_amp: loop gain of the pump's dump amplifier in its unity-gain connection

.param vin = 0.45

* bias
Vbias vdd_bias 0 {vdd}
Ibias vdd_bias ibias 5u
Xbias vdd_bias 0 ibias vdd_bias vbn vbp vbna nutrec_bias

* amplifier
Vamp vdd_amp 0 {vdd}
Xamp vdd_amp 0 vbn pbias vctrl inn dump nutrec_cpamp
Vin vin 0 {vin}
Rin vin vctrl 100

* loop break
Lbreak dump inn 1G
Cbreak inn drive 1
Vdrive drive 0 dc 0 ac 1

* dump node load, copied from nutrec_cp with EN high and UP, DN low
Vload vdd_load 0 {vdd}
XMbiasc pbias vbn bias_mid 0 sg13_lv_nmos w=12u l=0.5u as=4.08p ad=4.08p ps=24.68u pd=24.68u
XMbiasb bias_mid vbn 0 0 sg13_lv_nmos w=1.7u l=2u as=0.578p ad=0.578p ps=4.08u pd=4.08u
XMbiasd1 pbias pbias vdd_load vdd_load sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMbiasd2 pbias pbias vdd_load vdd_load sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMup1 up_drain pbias vdd_load vdd_load sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMup2 up_drain pbias vdd_load vdd_load sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMup3 up_drain pbias vdd_load vdd_load sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMup4 up_drain pbias vdd_load vdd_load sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMdown1c down_drain vbn down_mid1 0 sg13_lv_nmos w=12u l=0.5u as=4.08p ad=4.08p ps=24.68u pd=24.68u
XMdown1b down_mid1 vbn 0 0 sg13_lv_nmos w=1.7u l=2u as=0.578p ad=0.578p ps=4.08u pd=4.08u
XMdown2c down_drain vbn down_mid2 0 sg13_lv_nmos w=12u l=0.5u as=4.08p ad=4.08p ps=24.68u pd=24.68u
XMdown2b down_mid2 vbn 0 0 sg13_lv_nmos w=1.7u l=2u as=0.578p ad=0.578p ps=4.08u pd=4.08u
XMupout vctrl vdd_load up_drain vdd_load sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMupdump dump 0 up_drain vdd_load sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMdownout vctrl 0 down_drain 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMdowndump dump vdd_load down_drain 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* parked preset node on the dump node
XMpretop preset_top vdd_load vdd_load vdd_load sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XRpre preset_top preset 0 rppd w=2u l=33u
XMpreen preset 0 preset_sink 0 sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMprefiltn vctrl 0 preset 0 sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMprefiltp1 vctrl vdd_load preset vdd_load sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMprefiltp2 vctrl vdd_load preset vdd_load sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMprectrln vctrl 0 preset 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMprectrlp vctrl vdd_load preset vdd_load sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMparkn dump vdd_load preset 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMparkp dump 0 preset vdd_load sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* wire loads of the same nets in nutrec_cp
CWpbias pbias 0 6f
CWup_drain up_drain 0 4.5f
CWdown_drain down_drain 0 3f
CWbias_mid bias_mid 0 1.5f
CWdown_mid1 down_mid1 0 1.5f
CWdown_mid2 down_mid2 0 1.5f
CWdump dump 0 7.5f
CWvctrl vctrl 0 6f
CWvbn vbn 0 9f
CWpreset_top preset_top 0 1.5f
CWpreset preset 0 6f
CWpreset_sink preset_sink 0 6f

* Newton starts from these bias levels. From zero, KLU settled the operating point at
* ff, 1.08 V, 105 C with VBN at -2e14 V, and the loop gain read -137 dB.
.nodeset v(vbn)=0.3 v(pbias)={vdd-0.4}

.control
op
let top = v(vdd_amp) - 0.12
set top = "$&top"

* bottom of the VCTRL window
ac dec 20 10 1g
let loop = -v(dump) / v(inn)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac ugf_low when loop_db=0
meas ac phase_low find loop_deg when loop_db=0
meas ac gain_low find loop_db at=10
let pm_low_deg = 180 + phase_low
set pm_low = "$&pm_low_deg"
set ugf_low = "$&ugf_low"
set gain_low = "$&gain_low"

* top of the VCTRL window
alter Vin dc = $top
ac dec 20 10 1g
let loop = -v(dump) / v(inn)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac ugf_high when loop_db=0
meas ac phase_high find loop_deg when loop_db=0
meas ac gain_high find loop_db at=10
let pm_high_deg = 180 + phase_high

let pm_low_deg = $pm_low
let ugf_low = $ugf_low
let gain_low = $gain_low
let pm_deg = min(pm_low_deg, pm_high_deg)
let ugf_mhz = min(ugf_low, ugf_high) / 1e6
let dc_gain_db = min(gain_low, gain_high)
echo "pm_deg = $&pm_deg"
echo "pm_low_deg = $&pm_low_deg"
echo "pm_high_deg = $&pm_high_deg"
echo "ugf_mhz = $&ugf_mhz"
echo "dc_gain_db = $&dc_gain_db"
.endc

.end
