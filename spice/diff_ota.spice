* diff_ota: two-stage Miller OTA for the differentiator
.subckt diff_ota VDD VSS INP INN OUT IBN PD PDB

* bias mirror
XMB IBN IBN SB VSS sg13_lv_nmos w=8u l=2u ng=2        ; 10 uA at about 0.33 V, 4 um unit fingers
XSB SB PDB VSS VSS sg13_lv_nmos w=1u l=0.13u          ; replica of the tail switch drop
XMT TAIL IBN ST VSS sg13_lv_nmos w=32u l=2u ng=8      ; 4x unit, 40 uA tail
XST ST PDB VSS VSS sg13_lv_nmos w=4u l=0.13u ng=4     ; minimum length cut, scaled with the tail
XMS OUT IBN SS VSS sg13_lv_nmos w=48u l=2u ng=12      ; 6x unit, about 65 uA for the output pole
XSS SS PDB VSS VSS sg13_lv_nmos w=6u l=0.13u ng=6     ; scaled replica switch keeps the 6:1 ratio

* input stage
XM1 N0 INN TAIL VSS sg13_lv_nmos w=128u l=2u ng=16    ; 256 um2 for 1/f, weak inversion for gm
XM2 N1 INP TAIL VSS sg13_lv_nmos w=128u l=2u ng=16    ; matched to XM1
XM3 N0 N0 S3 VDD sg13_lv_pmos w=48u l=1u ng=6         ; wide load, low VSG keeps the pair saturated at ss_cold
XM4 N1 N0 S4 VDD sg13_lv_pmos w=48u l=1u ng=6         ; matched to XM3
XR3 VDD S3 VSS rppd w=1u l=15.4u b=0                  ; 4 kOhm degeneration cuts load 1/f noise
XR4 VDD S4 VSS rppd w=1u l=15.4u b=0                  ; matched to XR3

* output stage
XM6 OUT N1 S6 VDD sg13_lv_pmos w=24u l=0.5u ng=4      ; short length for gm and a high second pole
XS6 S6 PD VDD VDD sg13_lv_pmos w=24u l=0.13u ng=6     ; minimum length cut, about 7 mV drop that moves little with VDD

* compensation
XRZ N1 NC VSS rppd w=1u l=31u b=0                     ; 8 kOhm puts the zero near 20 MHz for phase margin
XCC NC OUT cap_cmim w=24u l=24u                       ; about 0.87 pF sets GBW near 70 MHz, Q about 0.63
* N1 follows VDD, so XCC draws jwC VDD from it. The same capacitor on N0
* draws that current from the mirror's diode side, and the mirror returns it.
XCR N0 VSS cap_cmim w=24u l=24u                       ; matches XCC

* power-down clamps
XPN1 N1 PDB VDD VDD sg13_lv_pmos w=0.5u l=0.13u       ; small, only holds XM6 off
XPOUT OUT PD VSS VSS sg13_lv_nmos w=1u l=0.13u        ; parks OUT at VSS
XPIB IBN PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u       ; holds the mirrors off
.ends diff_ota
