.subckt stress_cell VDD VSS A B Y
XMn dn A VSS VSS sg13_lv_nmos w=1u l=0.13u
XMp dp B VDD VDD sg13_lv_pmos w=1u
+ l=0.13u
XR mid VDD VSS rppd w=0.5u l=10u b=0
XC mid Y cap_cmim w=5u l=5u
* wire load
CWmid mid VSS 1f
Xnor Y A B VDD VSS sg13g2_nor2_1
.ENDS stress_cell
