.subckt stress_unknown VDD VSS A
XMn y A VSS VSS sg13_hv_nmos w=1u l=0.45u
.ends stress_unknown

.subckt stress_short VDD VSS A
XMn y A VSS sg13_lv_nmos w=1u l=0.13u
.ends stress_short

.subckt stress_element VDD VSS A
R1 A y 10k
XMn y A VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends stress_element

.subckt stress_garbled VDD VSS A
XMn y A VSS VSS sg13_lv_nmos w=1u l 0.13u
.ends stress_garbled
