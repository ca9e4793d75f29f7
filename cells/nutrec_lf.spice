.subckt nutrec_lf VDD VCTRL VFILT

* zero resistor
* 80 kOhm in four legs, body on VDD because the block has no VSS pin.
* R C1 = 2.4 us, under the 2.5 us that settling by flag + 32 allows.
XR VCTRL VFILT VDD rppd w=1u l=77u b=3

* integrating capacitor
* 20 units of 1.5 pF, bottom plates on VDD to keep their substrate parasitic off the filter nodes
XC1u1 VFILT VDD cap_cmim w=31.6u l=31.6u
XC1u2 VFILT VDD cap_cmim w=31.6u l=31.6u
XC1u3 VFILT VDD cap_cmim w=31.6u l=31.6u
XC1u4 VFILT VDD cap_cmim w=31.6u l=31.6u
XC1u5 VFILT VDD cap_cmim w=31.6u l=31.6u
XC1u6 VFILT VDD cap_cmim w=31.6u l=31.6u
XC1u7 VFILT VDD cap_cmim w=31.6u l=31.6u
XC1u8 VFILT VDD cap_cmim w=31.6u l=31.6u
XC1u9 VFILT VDD cap_cmim w=31.6u l=31.6u
XC1u10 VFILT VDD cap_cmim w=31.6u l=31.6u
XC1u11 VFILT VDD cap_cmim w=31.6u l=31.6u
XC1u12 VFILT VDD cap_cmim w=31.6u l=31.6u
XC1u13 VFILT VDD cap_cmim w=31.6u l=31.6u
XC1u14 VFILT VDD cap_cmim w=31.6u l=31.6u
XC1u15 VFILT VDD cap_cmim w=31.6u l=31.6u
XC1u16 VFILT VDD cap_cmim w=31.6u l=31.6u
XC1u17 VFILT VDD cap_cmim w=31.6u l=31.6u
XC1u18 VFILT VDD cap_cmim w=31.6u l=31.6u
XC1u19 VFILT VDD cap_cmim w=31.6u l=31.6u
XC1u20 VFILT VDD cap_cmim w=31.6u l=31.6u

* ripple capacitor
* 0.65 pF, about 0.8 pF with the pump and VCO loads on VCTRL. It balances the phase margin
* at 16 Mbit/s ss, which falls as C2 grows, against 8 Mbit/s ff, which falls as it shrinks.
XC2 VCTRL VDD cap_cmim w=20.8u l=20.8u

.ends nutrec_lf
