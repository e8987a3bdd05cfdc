* Lizard-Ohm channel: drawn core, differentiator and bias
.include csa_core.spice
.include differentiator.spice

* The loop benches open the channel at CSA_DRIVE, SERVO_SENSE and DIFF_DRIVE; the channel joins them.
.subckt channel_split VDD VSS IN OUT VCM IBIAS PDIN RST BOOST CSA_DRIVE CSAOUT SERVO_SENSE DIFF_DRIVE
xbias VDD VSS IBIAS PDIN PD PDB IB_CSA IB_DIFF IB_SERVO bias
xcore VDD VSS IN CSAOUT CSA_DRIVE SERVO_SENSE VCM IB_CSA IB_SERVO RST BOOST PD PDB csa_core

xdifferentiator VDD VSS CSAOUT OUT DIFF_DRIVE VCM IB_DIFF PD PDB differentiator

* wire loads, estimated at 0.1 fF/um of Metal2 over a 250 um by 200 um channel
cw_csaout CSAOUT VSS 15f
cw_out OUT VSS 15f
cw_vcm VCM VSS 25f
cw_bias_csa IB_CSA VSS 10f
cw_bias_diff IB_DIFF VSS 15f
cw_bias_servo IB_SERVO VSS 10f
cw_pd PD VSS 25f
cw_pdb PDB VSS 25f
.ends channel_split

.subckt channel VDD VSS IN OUT VCM IBIAS PDIN RST BOOST
xsplit VDD VSS IN OUT VCM IBIAS PDIN RST BOOST CSAOUT CSAOUT CSAOUT OUT channel_split
.ends channel
