* Lizard-Ohm channel as one hard macro: drawn core, differentiator, bias and the routed sequencer
* The logic has its own supply pins. Its taps and the analog blocks' taps reach the same substrate, so DVSS
* meets VSS through it (xsubstrate), which the layout's extraction joins into one net.

.subckt lizard_ohm_macro IN OUT VCM IBIAS PD CLK READY VDD VSS DVDD DVSS
xbias VDD VSS IBIAS PD PD_BUFFERED PDB IB_CSA IB_DIFF IB_SERVO bias
xcore VDD VSS IN CSAOUT CSAOUT CSAOUT VCM IB_CSA IB_SERVO RST BOOST PD_BUFFERED PDB csa_core
xdifferentiator VDD VSS CSAOUT OUT OUT VCM IB_DIFF PD_BUFFERED PDB differentiator
xsequencer DVDD DVSS CLK PD RST BOOST READY wake_seq_gates
xsubstrate DVSS VSS ptap1
.ends lizard_ohm_macro
