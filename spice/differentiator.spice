* differentiator: C_d into diff_ota's virtual ground, R_f and C_f in feedback
* DRIVE (the OTA output) and OUT (R_f and C_f) are joined at the channel level, which lets the loop bench
* open the loop between them.

.subckt differentiator VDD VSS CSAOUT OUT DRIVE VCM IBN PD PDB
* C_d is two halves because the kit allows at most 5625 um2 in one MIM. INN is on the top plates, and
* their bottom plates, on CSAOUT, shield it from the OTA drawn under them.
xcd_lower INN CSAOUT cap_cmim w=81.6u l=40.8u     $ C_d, 10 pF with xcd_upper
xcd_upper INN CSAOUT cap_cmim w=81.6u l=40.8u
xdiff VDD VSS VCM INN DRIVE IBN PD PDB diff_ota
xrf OUT INN VSS rppd w=0.5u l=393.8u b=0          $ R_f, 200 kOhm, 770 squares
xcf INN OUT cap_cmim w=18.74u l=18.74u            $ C_f, 530 fF: f_p = 1.5 MHz
.ends differentiator
