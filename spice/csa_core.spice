* Lizard-Ohm drawn core: CSA, servo, integrating capacitor and reset switch
* DRIVE (the OTA output) and SENSE (the servo input) are joined to CSAOUT at the channel level,
* which lets the loop benches break each loop at its own OTA.

.subckt csa_core VDD VSS IN CSAOUT DRIVE SENSE VCM IB_CSA IB_SERVO RST BOOST PD PDB
xota VDD VSS VCM IN DRIVE IB_CSA PD PDB RST csa_ota
xservo VDD VSS SENSE VCM IN IB_SERVO RST BOOST PD PDB servo
xreset VDD VSS IN CSAOUT VCM RST reset_switch

* C_int, 200 fF: sets Z_T = R_f C_d / C_int with the differentiator
xcint CSAOUT IN cap_cmim w=11.49u l=11.49u
.ends csa_core
