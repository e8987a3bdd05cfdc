* Lizard-Ohm channel: drawn core, differentiator and bias
.include csa_core.spice
.include differentiator.spice

* The loop benches open the channel at CSA_DRIVE, SERVO_SENSE and DIFF_DRIVE; the channel joins them.
.subckt channel_split VDD VSS IN OUT VCM IBIAS PDIN RST BOOST CLK CSA_DRIVE CSAOUT SERVO_SENSE DIFF_DRIVE
xbias VDD VSS IBIAS PDIN PD PDB IB_CSA IB_DIFF IB_SERVO bias
xcore VDD VSS IN CSAOUT CSA_DRIVE SERVO_SENSE VCM IB_CSA IB_SERVO RST BOOST PD PDB csa_core

xdifferentiator VDD VSS CSAOUT OUT DIFF_DRIVE VCM IB_DIFF PD PDB differentiator

* The wires between the leaves, from the macro's extraction (make wires, on layout/macro.py's drawing): each
* capacitance between two of the channel's nets in the macro less what the leaves' own extractions hold
* there. Couplings of 0.5 fF or more between channel nets, and every coupling of CLK to a channel net, stand
* as they are; the rest of each net's wire (over the leaves' inner nets, to the logic's READY and DVDD, and
* the smaller couplings) goes to VSS. The lines below are what python3 -m lizard_ohm.wires --spice printed,
* in the channel's names (the macro's PD is PDIN here, its PD_BUFFERED is PD).
cw_boost_clk BOOST CLK 0.062f
cw_boost_csaout BOOST CSAOUT 2.1f
cw_boost_ib_servo BOOST IB_SERVO 4.6f
cw_boost_out BOOST OUT 0.5f
cw_boost_pd BOOST PDIN 3.9f
cw_boost_rst BOOST RST 19.8f
cw_clk_pd CLK PDIN 3.6f
cw_clk_rst CLK RST 0.035f
cw_csaout_ib_csa CSAOUT IB_CSA 5.8f
cw_csaout_vcm CSAOUT VCM 13.1f
cw_csaout_vdd CSAOUT VDD 1.6f
cw_ib_csa_ib_diff IB_CSA IB_DIFF 2.0f
cw_ib_csa_ib_servo IB_CSA IB_SERVO 5.3f
cw_ib_csa_vdd IB_CSA VDD 0.8f
cw_ib_diff_ib_servo IB_DIFF IB_SERVO 2.0f
cw_ib_diff_vcm IB_DIFF VCM 7.9f
cw_ib_diff_vdd IB_DIFF VDD 1.7f
cw_ib_servo_vdd IB_SERVO VDD 0.7f
cw_ibias_pdb IBIAS PDB 1.8f
cw_ibias_vdd IBIAS VDD 0.8f
cw_out_pdb OUT PDB 1.1f
cw_out_vdd OUT VDD 4.7f
cw_pd_pd_buffered PDIN PD 20.1f
cw_pd_pdb PDIN PDB 2.8f
cw_pd_rst PDIN RST 4.1f
cw_pd_buffered_pdb PD PDB 7.1f
cw_pd_buffered_vdd PD VDD 0.6f
cw_pdb_rst PDB RST 14.1f
cw_pdb_vdd PDB VDD 0.6f
cw_vcm_vdd VCM VDD 1.4f
cw_boost BOOST VSS 5.9f
cw_clk CLK VSS 12.1f
cw_csaout CSAOUT VSS 9.1f
cw_ib_csa IB_CSA VSS 1.2f
cw_ib_diff IB_DIFF VSS 1.5f
cw_ib_servo IB_SERVO VSS 1.4f
cw_ibias IBIAS VSS 1.5f
cw_in IN VSS 15.2f
cw_out OUT VSS 6.9f
cw_pd PDIN VSS 13.1f
cw_pd_buffered PD VSS -1.6f
cw_pdb PDB VSS 3.9f
cw_rst RST VSS 7.0f
cw_vcm VCM VSS 3.5f
cw_vdd VDD VSS 56.5f
.ends channel_split

.subckt channel VDD VSS IN OUT VCM IBIAS PDIN RST BOOST CLK
xsplit VDD VSS IN OUT VCM IBIAS PDIN RST BOOST CLK CSAOUT CSAOUT CSAOUT OUT channel_split
.ends channel
