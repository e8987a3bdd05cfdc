* csa_ota: folded-cascode OTA for the charge-sensitive amplifier
.subckt csa_ota VDD VSS INP INN OUT IBN PD PDB RST

* input pair
* The pair is short and wide so that it runs deep in weak inversion: its 1/f
* noise follows the gate area, while C_gs and the gate tunnelling current out
* of IN fall with the inversion charge.
XM1A drain_a INP tail VSS sg13_lv_nmos w=350u l=0.4u ng=70 ; gm 3.9 mS at 175 uA at ss_hot, C_gs 0.19 pF
XM1B drain_b INN tail VSS sg13_lv_nmos w=350u l=0.4u ng=70 ; matches XM1A

* stacked cascodes
* The fold nodes follow VDD, and XM1B's gate-drain capacitance (about 100 fF)
* turns any move of drain_b into charge at IN. Two cascodes in series, each
* with its gate held quiet against VSS, keep drain_b still to about 0.5 % of
* a VDD step at 100 kHz, where one cascode managed 4 %.
XMLA mid_a vl drain_a VSS sg13_lv_nmos w=120u l=0.5u ng=24 ; weak inversion, large area for low 1/f noise at drain_b
XMLB mid_b vl drain_b VSS sg13_lv_nmos w=120u l=0.5u ng=24 ; matches XMLA
XMCA fold_a vu mid_a VSS sg13_lv_nmos w=80u l=0.5u ng=16 ; V_GS leaves XMLA and XMCA each about 0.16 V at 1.14 V
XMCB fold_b vu mid_b VSS sg13_lv_nmos w=80u l=0.5u ng=16 ; matches XMCA

* tail and reference diode
* Every mirror from IBN is degenerated with the same voltage drop, which cuts
* the noise of the 36:1 tail mirror about fivefold. Each mirror is cut for
* power-down on its drain side, where the cut's on-resistance, which follows
* PDB and so VDD, does not move the current.
XMD IBN IBN ddeg VSS sg13_lv_nmos w=4u l=1u ; unit cell at 10 uA
XRD ddeg VSS VSS rppd w=0.5u l=18.6u ; 9.7 kOhm, about 0.1 V at 10 uA
XMT tail_sink tail_gate tdeg VSS sg13_lv_nmos w=144u l=1u ng=36 ; 36 units, about 350 uA
XRT tdeg VSS VSS rppd w=18u l=18.6u ; 36 widths of XRD
* The tail is cut on its drain side. On the source side the cut's on-resistance
* followed PDB, which is VDD, and moved the tail current faster than its
* filtered gate could.
XMTS tail PDB tail_sink VSS sg13_lv_nmos w=20u l=0.13u ng=4 ; short, about 12 mV drop

* tail gate filter
* Noise on IBN moves the pair's common source, which reaches IN through the
* C_gs of XM1B, so the tail gate is fed through a pseudo-resistor and held on a
* MIM capacitor. XMT's gate tunnelling current flows through XMFR and lowers
* the tail gate by up to 7 mV at ff_hot, which is why XMFR is no larger.
XMFS filter_bias vbp VDD VDD sg13_lv_pmos w=0.3u l=9u ; about 70 nA from the fold bias
XMFB filter_bias filter_bias IBN VSS sg13_lv_nmos w=7.2u l=2u ng=24 ; weak-inversion replica with its source on IBN, sets the V_GS of XMFR
XMFR IBN filter_bias tail_gate VSS sg13_lv_nmos w=0.3u l=20u ; 1/240 of XMFB in W/L, but its lower threshold at 20 um gives 16 to 34 MOhm at V_DS = 0
XCF tail_gate VSS cap_cmim w=52u l=52u ; 4 pF, with XMT's 0.9 pF the pole sits near 1.1 kHz
* RST shorts XMFR, so that the tail gate settles while the CSA is held in reset.
XSF IBN RST tail_gate VSS sg13_lv_nmos w=0.3u l=1u ; long for a low threshold at ss_cold, steps the tail gate by 0.3 mV when it opens

* lower cascode level
* A diode on the tail at about nine times XMLB's current density sits 0.19 to
* 0.22 V above XMLB's V_GS, which is the pair's V_DS, and follows the tail over
* corners. Its current comes from VDD, so the level is filtered onto XCL.
XMGS lraw vbp VDD VDD sg13_lv_pmos w=5u l=2u ; 1/5 of XMPD, its 3.8 uA charges XCL within the reset
XMGD lraw lraw tail VSS sg13_lv_nmos w=0.3u l=1u ; sets the pair's V_DS
XMGT tail vcn VSS VSS sg13_lv_nmos w=0.4u l=2u ; returns XMGD's current, without it the operating point often failed
XMGB lbias lbias lraw VDD sg13_lv_pmos w=3u l=2u ; weak-inversion replica with its source on lraw, sets the V_SG of XMGR
XMGK lbias vcn VSS VSS sg13_lv_nmos w=0.15u l=60u ; about 70 nA from the NMOS cascode bias
XMGR vl lbias lraw VDD sg13_lv_pmos w=0.15u l=40u ; 90 to 320 MOhm over corners
* XCL returns to INP, so that drain_b follows VCM, as IN does, when VSS moves.
XCL vl INP cap_cmim w=63u l=63u ; 6 pF, pole near 150 Hz

* upper cascode level
* XMCA and XMCB take VDD itself as their DC gate level, through a filter that
* holds the gate still against VSS above a few hundred hertz.
XMUB ubias ubias VDD VDD sg13_lv_pmos w=3u l=2u ; replica of XMUR's V_SG
XMUK ubias vcn VSS VSS sg13_lv_nmos w=0.15u l=60u ; about 70 nA
XMUR vu ubias VDD VDD sg13_lv_pmos w=0.3u l=20u ; 25 to 50 MOhm, its noise reaches drain_b only through XMLB
XCU vu VSS cap_cmim w=45u l=45u ; 3 pF

* level switches
* RST shorts XMGR, so that vl settles in the reset window. vu is held at VDD
* through power-down instead, so it needs no time at the release. A second
* RST switch on vu stopped the reset loop's operating point at ss_cold.
XRSP rst_b RST VDD VDD sg13_lv_pmos w=0.3u l=0.13u ; inverter for XSL
XRSN rst_b RST VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XSL vl rst_b lraw VDD sg13_lv_pmos w=0.3u l=0.13u ; about 0.05 fC onto 6 pF when it opens
XSU vu PDB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ; on while PD is high

* folding current sources
XM3A fold_a vbp VDD VDD sg13_lv_pmos w=275u l=2u ng=55 ; 205 uA, wide for a low V_SD,sat and long for low 1/f noise
XM3B fold_b vbp VDD VDD sg13_lv_pmos w=275u l=2u ng=55 ; matches XM3A
XMPD vbp vbp VDD VDD sg13_lv_pmos w=25u l=2u ng=5 ; 1/11 of XM3A at 19 uA
XMNB vbp_sink IBN bdeg VSS sg13_lv_nmos w=7.5u l=1u ng=2 ; 19 uA, so the folding sources carry 205 uA
XRB bdeg VSS VSS rppd w=1u l=18.6u ; two widths of XRD
XMNBS vbp PDB vbp_sink VSS sg13_lv_nmos w=1.12u l=0.13u ; short cut, it leaks far less than XMNB

* output cascodes
XM4A mirror vcp fold_a VDD sg13_lv_pmos w=100u l=0.4u ng=20 ; weak inversion at 40 uA for a low V_SD,sat at the top of the swing
XM4B OUT vcp fold_b VDD sg13_lv_pmos w=100u l=0.4u ng=20 ; matches XM4A
XM7A mirror vcn source_a VSS sg13_lv_nmos w=20u l=0.5u ng=4 ; NMOS cascode, 40 uA
XM7B OUT vcn source_b VSS sg13_lv_nmos w=20u l=0.5u ng=4 ; matches XM7A

* mirror load
XM5A source_a mirror VSS VSS sg13_lv_nmos w=20u l=4u ng=4 ; long for low 1/f and good matching
XM5B source_b mirror VSS VSS sg13_lv_nmos w=20u l=4u ng=4 ; matches XM5A

* cascode bias
XMPP vcp vcp VDD VDD sg13_lv_pmos w=6u l=2u ; narrow diode puts the fold nodes about 0.2 V below VDD
XMNP vcp_sink IBN pdeg VSS sg13_lv_nmos w=4u l=1u ; one unit, 10 uA
XRP pdeg VSS VSS rppd w=0.5u l=18.6u ; same as XRD
XMNPS vcp PDB vcp_sink VSS sg13_lv_nmos w=0.56u l=0.13u ; cut
XMPC vcn vbp VDD VDD sg13_lv_pmos w=12.5u l=2u ng=2 ; half of XMPD, 9.5 uA
XMNC vcn vcn VSS VSS sg13_lv_nmos w=1u l=2u ; diode sets vcn one V_DS,sat above the mirror

* power-down clamps
XSIBN IBN PD VSS VSS sg13_lv_nmos w=1u l=0.13u ; minimum length for low leakage
XSBP vbp PDB VDD VDD sg13_lv_pmos w=1u l=0.13u ; turns the folding sources off
XSCP vcp PDB VDD VDD sg13_lv_pmos w=1u l=0.13u ; turns the PMOS cascodes off
XSCN vcn PD VSS VSS sg13_lv_nmos w=1u l=0.13u ; turns the NMOS cascodes off
XSMR mirror PD VSS VSS sg13_lv_nmos w=1u l=0.13u ; turns the mirror off
XSOUT OUT PD VSS VSS sg13_lv_nmos w=2u l=0.13u ; holds OUT at VSS

.ends csa_ota
