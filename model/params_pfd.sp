params_pfd: pfd reset overlap with D and CK rising together, written by model/params.py

.include %{header}
.include %{root}/cells/nutrec_bias.spice
.include %{root}/cells/nutrec_pfd.spice
.include %{root}/cells/nutrec_cp.spice
.include %{root}/cells/nutrec_cpcore.spice
.include %{root}/cells/nutrec_vtoi.spice
.include %{root}/cells/nutrec_cpamp.spice
.include %{root}/cells/nutrec_preset.spice
.include %{root}/cells/nutrec_lf.spice

.param edge = 0.2n
.param high = 8n
.param t1 = 50n
.param t2 = 70n
.param t3 = 90n

* supply ramp from zero, so no operating point of the flip-flops is needed
Vdd vdd 0 pwl(0 0 10n {vdd})
Ibias vdd ibias pwl(0 0 10n 5u)
Xbias vdd 0 ibias en vbn vbp vbna enr nutrec_bias
Ven ensrc 0 pwl(0 0 30n 0 {30n + edge} {vdd})
Ren ensrc en 1k
CWen en 0 22.5f

* D and CK from equal sources, each squared by a kit buffer as the line and the
* VCO's latch output are, three edges together
Vd dsrc 0 pwl(0 0 {t1} 0 {t1 + edge} {vdd} {t1 + high} {vdd} {t1 + high + edge} 0
+ {t2} 0 {t2 + edge} {vdd} {t2 + high} {vdd} {t2 + high + edge} 0
+ {t3} 0 {t3 + edge} {vdd} {t3 + high} {vdd} {t3 + high + edge} 0)
Rd dsrc din 1k
XBd d din vdd 0 sg13g2_buf_2
CWd d 0 15f
Vck cksrc 0 pwl(0 0 {t1} 0 {t1 + edge} {vdd} {t1 + high} {vdd} {t1 + high + edge} 0
+ {t2} 0 {t2 + edge} {vdd} {t2 + high} {vdd} {t2 + high + edge} 0
+ {t3} 0 {t3 + edge} {vdd} {t3 + high} {vdd} {t3 + high + edge} 0)
Rck cksrc ckin 1k
XBck ck ckin vdd 0 sg13g2_buf_2
CWck ck 0 20f

Xpfd vdd 0 d ck en up upb dn dnb nutrec_pfd

* the pump and filter as the load, with the top level's wires
CWup up 0 5f
CWupb upb 0 5f
CWdn dn 0 5f
CWdnb dnb 0 5f
Xcp vdd 0 up upb dn dnb en vbn vbp vbna vctrl vfilt nutrec_cp
Xlf vdd vctrl vfilt nutrec_lf
CWvctrl vctrl 0 20f
CWvfilt vfilt 0 7.5f

.control
save v(up) v(dn)
tran 5p 110n 0 20p uic
rusage traniter tranpoints
wrdata pfd_up_dn.txt v(up) v(dn)
.endc

.end
