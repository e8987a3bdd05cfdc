* reset_switch: high-resistance T-switch across C_int
.subckt reset_switch VDD VSS IN CSAOUT VCM RST

* gate drivers
* RST opens the inner device first, the chain then ties the middle node and
* opens the outer device last, so the outer device's channel charge never reaches IN.
XN1 inner_gate RST VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; first stage, fast
XP1 inner_gate RST VDD VDD sg13_lv_pmos w=0.6u l=0.13u ; first stage, fast
XN2 tie_gate inner_gate VSS VSS sg13_lv_nmos w=0.3u l=0.5u ; long for delay between stages
XP2 tie_gate inner_gate VDD VDD sg13_lv_pmos w=0.6u l=0.5u ; long for delay between stages
XN3 outer_gate tie_gate VSS VSS sg13_lv_nmos w=0.3u l=0.5u ; long for delay between stages
XP3 outer_gate tie_gate VDD VDD sg13_lv_pmos w=0.6u l=0.5u ; long for delay between stages

* T-switch
* R_on is kept high (about 1 MOhm) rather than low, so C_int still sets the
* loop's feedback at crossover in reset and the injected charge stays tiny.
* The inner device is an NMOS on RST. A PMOS there held its gate and its
* well at VDD, both against IN, while the switch was open.
XMI IN RST middle VSS sg13_lv_nmos w=0.15u l=0.5u ; 0.5 um for a lower threshold, 230 kOhm at ss_cold, about 0.2 fC into IN when it opens
XMO middle outer_gate CSAOUT VDD sg13_lv_pmos w=0.15u l=4u ; long PMOS sets R_on near 1 MOhm, stable over corners
XMT middle tie_gate VCM VDD sg13_lv_pmos w=0.15u l=0.13u ; holds the middle node at VCM while open

.ends reset_switch
