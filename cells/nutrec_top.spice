.subckt nutrec_top VDD VSS DIN EN IBIAS RCLK RDATA LOCK

* input gate
* The line arrives through 1 kOhm with 2 ns edges, so a kit gate squares it. ENR on its
* lower input holds D low until the loop runs, so a toggling line in standby drives only
* the gate's input.
XBin D DIN ENR VDD VSS sg13g2_and2_2
* 100 um from the gate to the PFD and the sampler
CWd D VSS 15f

* analog core
* EN reaches the bias alone. Every other block runs on ENR, which rises once VBN and VBP
* have recovered from standby and falls with EN, so the VCO starts on a settled bias and
* the preset holds the filter until then.
Xbias VDD VSS IBIAS EN VBN VBP VBNA ENR nutrec_bias
Xpfd VDD VSS D CK ENR UP UPB DN DNB nutrec_pfd
Xcp VDD VSS UP UPB DN DNB ENR VBN VBP VBNA VCTRL VFILT nutrec_cp
Xlf VDD VCTRL VFILT nutrec_lf
Xvco VDD VSS VCTRL VBN ENR CK CKB nutrec_vco
Xsamp VDD VSS D CK RQ nutrec_samp

* wiring between blocks
* Wire loads are 0.15 fF/um of metal1 or metal2, from the kit's Magic extraction rules for a
* minimum-width line with one neighbour at twice the minimum spacing (0.085 fF/um alone).
* Each block carries its own routes, and only the runs between blocks are here.
* about 65 um from the bias to the pump and the VCO
CWvbn VBN VSS 10f
* about 65 um from the bias to the pump
CWvbp VBP VSS 10f
* about 65 um from the bias to the preset
CWvbna VBNA VSS 10f
* about 130 um from the pump along the filter to the VCO
CWvctrl VCTRL VSS 20f
* 50 um from the pump to the filter
CWvfilt VFILT VSS 7.5f
* about 130 um from the VCO to the PFD, the sampler, the lock detector and the output buffer
CWck CK VSS 20f
* about 35 um each from the PFD to the pump
CWup UP VSS 5f
CWupb UPB VSS 5f
CWdn DN VSS 5f
CWdnb DNB VSS 5f
* about 35 um from the sampler to its output buffer
CWrq RQ VSS 5f
* 20 um from the pin to the bias
CWen EN VSS 3f
* 150 um from the bias to the input gate, the PFD, the pump, the VCO and the lock detector
CWenr ENR VSS 22.5f

* lock detector, co-simulated in Icarus
* The bridges read their inputs through a 100 ps low-pass. On the raw logic
* edges ngspice's adc_bridge stopped the transient with 'timestep too small'.
RFck CK ck_f 20k
CFck ck_f VSS 5f
RFen ENR en_f 20k
CFen en_f VSS 5f
RFup UP up_f 20k
CFup up_f VSS 5f
RFdn DN dn_f 20k
CFdn dn_f VSS 5f
* the bridges' delays are set, because XSPICE gates default to 1 ns
.model nutrec_to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model nutrec_to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=100p t_fall=100p
* The detector answers 300 ps after its input, longer than the 0.1 ns maximum step, so its
* output is scheduled in the step that produced it. With 10 ps d_cosim cut the step back to the
* output, ngspice could land short of it, and Icarus was asked to step back in time.
.model nutrec_lockdet d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/nutrec_lockdet.vvp"] delay=300p
Alogic [ck_f en_f up_f dn_f] [ck_d en_d up_d dn_d] nutrec_to_logic
Alockdet [ck_d en_d up_d dn_d] [lock_d] nutrec_lockdet
Aanalog [lock_d] [lock_a] nutrec_to_analog
Rlock lock_a LOCKI 1k
* about 35 um from the lock detector to its output buffer
CWlock LOCKI VSS 5f

* output drivers
XBck RCLK CK VDD VSS sg13g2_buf_2
XBdata RDATA RQ VDD VSS sg13g2_buf_2
XBlock LOCK LOCKI VDD VSS sg13g2_buf_2
.ends nutrec_top
