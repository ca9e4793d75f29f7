preset_stress: the preset's device voltages through EN high, low and high again

* The receiver's bias, pump and filter as the top level wires them, with UP and DN idle. The
* supply ramps from 0 with EN low, so no operating point is needed. EN rises at 1 us, falls at
* 4 us and rises again at 6.5 us, so the preset sees the run enable's rise from power-up, its
* fall into standby and its rise from standby.
VDD vdd 0 pwl(0 0 1u {vdd})
IBIAS vdd ibias pwl(0 0 1u 5u)
VENABLE ensrc 0 pwl(0 0 1u 0 1.001u {vdd} 4u {vdd} 4.001u 0 6.5u 0 6.501u {vdd})
RENABLE ensrc en 1k
Xbias vdd 0 ibias en vbn vbp vbna enr nutrec_bias
Xidleb idleb 0 vdd 0 sg13g2_inv_1
Xidle idle idleb vdd 0 sg13g2_inv_1
Xcp vdd 0 idle idleb idle idleb enr vbn vbp vbna vctrl vfilt nutrec_cp
Xlf vdd vctrl vfilt nutrec_lf

* the top level's wires and the VCO's inputs on VCTRL
CWvbn vbn 0 10f
CWvbp vbp 0 10f
CWvbna vbna 0 10f
CWvctrl vctrl 0 20f
CWvfilt vfilt 0 7.5f
CWenr enr 0 22.5f

.control
set wr_singlescale
set wr_vecnames
tran 0.1n 9u 0 0.1n
rusage traniter tranpoints
* the preset's ports as wired here, then its inner nets
wrdata preset_nets.txt v(vdd) v(enr) v(vbna) v(vctrl) v(vfilt)
+ v(xcp.xpreset.en_b) v(xcp.xpreset.rpre1) v(xcp.xpreset.rpre2) v(xcp.xpreset.rpre3) v(xcp.xpreset.ref)
+ v(xcp.xpreset.gd) v(xcp.xpreset.sink) v(xcp.xpreset.tail) v(xcp.xpreset.pd) v(xcp.xpreset.x)
+ v(xcp.xpreset.va) v(xcp.xpreset.xmid) v(xcp.xpreset.xtop) v(xcp.xpreset.psrc) v(xcp.xpreset.ptop)
+ v(xcp.xpreset.pen) v(xcp.xpreset.gc) v(xcp.xpreset.dsrc) v(xcp.xpreset.z) v(xcp.xpreset.zbl)
+ v(xcp.xpreset.zmid) v(xcp.xpreset.zlow) v(xcp.xpreset.nmid) v(xcp.xpreset.nlow) v(xcp.xpreset.kick) v(xcp.xpreset.kfoot)
.endc
.end
