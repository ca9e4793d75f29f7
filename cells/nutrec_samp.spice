.subckt nutrec_samp VDD VSS D CK Q

* clock inverter, small: it drives one side of each transmission gate
* The transmission gates take CK itself as the other phase, so the master closes and the
* slave opens on the falling edge of CK.
XMclockp ck_b CK VDD VDD sg13_lv_pmos w=0.64u l=0.13u as=0.2176p ad=0.2176p ps=1.96u pd=1.96u
XMclockn ck_b CK VSS VSS sg13_lv_nmos w=0.42u l=0.13u as=0.1428p ad=0.1428p ps=1.52u pd=1.52u

* master latch, transparent while CK is high
* minimum transmission gate: the data edges are a quarter symbol from the sampling edge
XMmasterpassn master_in CK D VSS sg13_lv_nmos w=0.42u l=0.13u as=0.1428p ad=0.1428p ps=1.52u pd=1.52u
XMmasterpassp master_in ck_b D VDD sg13_lv_pmos w=0.42u l=0.13u as=0.1428p ad=0.1428p ps=1.52u pd=1.52u
* drives the slave through its gate and the output inverter's input
XMmasterp master_out master_in VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMmastern master_out master_in VSS VSS sg13_lv_nmos w=0.64u l=0.13u as=0.2176p ad=0.2176p ps=1.96u pd=1.96u
* Each latch holds through a weak inverter, not a clocked one. It is a small fraction of the
* gate that writes it, and keeps the bit static for a whole 125 ns symbol at 105 C.
XMmasterkeepp master_in master_out VDD VDD sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMmasterkeepn master_in master_out VSS VSS sg13_lv_nmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* slave latch, transparent while CK is low
* wider than the master's gate, since it sets the clock-to-output delay
XMslavepassn slave_in ck_b master_out VSS sg13_lv_nmos w=0.64u l=0.13u as=0.2176p ad=0.2176p ps=1.96u pd=1.96u
XMslavepassp slave_in CK master_out VDD sg13_lv_pmos w=0.64u l=0.13u as=0.2176p ad=0.2176p ps=1.96u pd=1.96u
* output inverter, the size of the kit flip-flop's output stage, into a buf_2 and 20 fF
XMoutp Q slave_in VDD VDD sg13_lv_pmos w=1.12u l=0.13u as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
XMoutn Q slave_in VSS VSS sg13_lv_nmos w=0.74u l=0.13u as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
* keeper from Q, as in the master
XMslavekeepp slave_in Q VDD VDD sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMslavekeepn slave_in Q VSS VSS sg13_lv_nmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* wire loads at 0.15 fF/um of metal1 or metal2 (the kit's Magic extraction rules, one neighbour at twice the minimum spacing)
* 10 um from the inverter to both transmission gates
CWck_b ck_b VSS 1.5f
* 4 um inside each latch
CWmaster_in master_in VSS 0.6f
CWslave_in slave_in VSS 0.6f
* 6 um from the master to the slave gate
CWmaster_out master_out VSS 0.9f
.ends nutrec_samp
