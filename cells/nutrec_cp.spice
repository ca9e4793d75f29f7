.subckt nutrec_cp VDD VSS UP UPB DN DNB EN VBN VBP VBNA VCTRL VFILT

* sources, steering and clamps
Xcore VDD VSS UP UPB DN DNB EN VBN VBP VCTRL VFILT dump pbias nutrec_cpcore

* dump amplifier
Xamp VDD VSS VBN VBP pbias VCTRL dump dump nutrec_cpamp

* preset, on the always-on bias line
Xpreset VDD VSS EN VBNA VCTRL VFILT nutrec_preset

.ends nutrec_cp
