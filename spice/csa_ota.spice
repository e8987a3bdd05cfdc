* csa_ota: folded-cascode OTA for the charge-sensitive amplifier
.subckt csa_ota VDD VSS INP INN OUT IBN PD PDB RST

* input pair
* The pair is short and wide so that it runs deep in weak inversion: its 1/f
* noise follows the gate area, while C_gs and the gate tunnelling current out
* of IN fall with the inversion charge.
XM1A drain_a INP tail VSS sg13_lv_nmos w=350u l=0.4u ng=70 ; gm 4.0 mS at 175 uA at ss_hot, C_gs 0.19 pF
XM1B drain_b INN tail VSS sg13_lv_nmos w=350u l=0.4u ng=70 ; matches XM1A
* The pair is cascoded from VDD so that bias noise on the fold nodes cannot
* reach IN through the large C_gd of XM1B.
XMCA fold_a VDD drain_a VSS sg13_lv_nmos w=60u l=0.13u ng=12 ; short for a high V_GS, holds the pair drains near 0.68 V
XMCB fold_b VDD drain_b VSS sg13_lv_nmos w=60u l=0.13u ng=12 ; matches XMCA

* tail and reference diode
* Every mirror from IBN is degenerated with the same voltage drop, which cuts
* the noise of the 36:1 tail mirror about fivefold.
XMD IBN IBN ddeg VSS sg13_lv_nmos w=4u l=1u ; unit cell at 10 uA
XRD ddeg dfoot VSS rppd w=0.5u l=18.6u ; 9.7 kOhm, about 0.1 V at 10 uA
XMDS dfoot PDB VSS VSS sg13_lv_nmos w=0.56u l=0.13u ; 1/36 replica of the tail footer
XMT tail tail_gate tdeg VSS sg13_lv_nmos w=144u l=1u ng=36 ; 36 units, about 350 uA
XRT tdeg tfoot VSS rppd w=18u l=18.6u ; 36 widths of XRD
XMTS tfoot PDB VSS VSS sg13_lv_nmos w=20u l=0.13u ng=4 ; short footer cuts the tail in power-down

* tail gate filter
* Noise on IBN moves the pair's common source, which reaches IN through the
* C_gs of XM1B, so the tail gate is fed through a pseudo-resistor and held on a
* MIM capacitor. XMT's gate tunnelling current flows through XMFR and lowers
* the tail gate by up to 7 mV at ff_hot, which is why XMFR is no larger.
XMFS filter_bias vbp VDD VDD sg13_lv_pmos w=0.3u l=9u ; about 70 nA from the fold bias
XMFB filter_bias filter_bias IBN VSS sg13_lv_nmos w=7.2u l=2u ng=24 ; weak-inversion replica with its source on IBN, sets the V_GS of XMFR
XMFR IBN filter_bias tail_gate VSS sg13_lv_nmos w=0.3u l=20u ; 1/240 of XMFB in W/L, but its lower threshold at 20 um gives 16 to 34 MOhm at V_DS = 0
XCF tail_gate VSS cap_cmim w=45u l=45u ; 3 pF, with XMT's 0.9 pF the pole sits near 1.5 kHz
* RST shorts XMFR, so that the tail gate settles while the CSA is held in reset.
XSF IBN RST tail_gate VSS sg13_lv_nmos w=0.3u l=1u ; long for a low threshold at ss_cold, steps the tail gate by 0.3 mV when it opens

* folding current sources
XM3A fold_a vbp VDD VDD sg13_lv_pmos w=275u l=2u ng=55 ; 220 uA, wide for a low V_SD,sat and long for low 1/f noise
XM3B fold_b vbp VDD VDD sg13_lv_pmos w=275u l=2u ng=55 ; matches XM3A
XMPD vbp vbp VDD VDD sg13_lv_pmos w=25u l=2u ng=5 ; 1/11 of XM3A at 20 uA
XMNB vbp IBN bdeg VSS sg13_lv_nmos w=8u l=1u ng=2 ; two units, 20 uA
XRB bdeg bfoot VSS rppd w=1u l=18.6u ; two widths of XRD
XMNBS bfoot PDB VSS VSS sg13_lv_nmos w=1.12u l=0.13u ; replica footer for 20 uA

* output cascodes
XM4A mirror vcp fold_a VDD sg13_lv_pmos w=100u l=0.4u ng=20 ; weak inversion at 40 uA for a low V_SD,sat at the top of the swing
XM4B OUT vcp fold_b VDD sg13_lv_pmos w=100u l=0.4u ng=20 ; matches XM4A
XM7A mirror vcn source_a VSS sg13_lv_nmos w=20u l=0.5u ng=4 ; NMOS cascode, 40 uA
XM7B OUT vcn source_b VSS sg13_lv_nmos w=20u l=0.5u ng=4 ; matches XM7A

* mirror load
XM5A source_a mirror VSS VSS sg13_lv_nmos w=20u l=2u ng=4 ; long for low 1/f and good matching
XM5B source_b mirror VSS VSS sg13_lv_nmos w=20u l=2u ng=4 ; matches XM5A

* cascode bias
XMPP vcp vcp VDD VDD sg13_lv_pmos w=6u l=2u ; narrow diode puts the fold nodes about 0.2 V below VDD
XMNP vcp IBN pdeg VSS sg13_lv_nmos w=4u l=1u ; one unit, 10 uA
XRP pdeg pfoot VSS rppd w=0.5u l=18.6u ; same as XRD
XMNPS pfoot PDB VSS VSS sg13_lv_nmos w=0.56u l=0.13u ; replica footer
XMPC vcn vbp VDD VDD sg13_lv_pmos w=12.5u l=2u ng=2 ; half of XMPD, 10 uA
XMNC vcn vcn VSS VSS sg13_lv_nmos w=1u l=2u ; diode sets vcn one V_DS,sat above the mirror

* power-down clamps
XSIBN IBN PD VSS VSS sg13_lv_nmos w=1u l=0.13u ; minimum length for low leakage
XSBP vbp PDB VDD VDD sg13_lv_pmos w=1u l=0.13u ; turns the folding sources off
XSCP vcp PDB VDD VDD sg13_lv_pmos w=1u l=0.13u ; turns the PMOS cascodes off
XSCN vcn PD VSS VSS sg13_lv_nmos w=1u l=0.13u ; turns the NMOS cascodes off
XSMR mirror PD VSS VSS sg13_lv_nmos w=1u l=0.13u ; turns the mirror off
XSOUT OUT PD VSS VSS sg13_lv_nmos w=2u l=0.13u ; holds OUT at VSS

.ends csa_ota
