* Lizard-Ohm DC servo: proportional and integral pairs, C_s with the boost resistor, class-AB 1:1000 current attenuator
.subckt servo VDD VSS CSAOUT VCM IN IBN RST BOOST PD PDB

* logic complements and the late copies of BOOST
Xrst_inv_n rst_b RST VSS VSS sg13_lv_nmos w=0.3u l=0.13u                 $ minimum inverter
Xrst_inv_p rst_b RST VDD VDD sg13_lv_pmos w=0.6u l=0.13u                 $ minimum inverter
Xboost_inv_n boost_b BOOST VSS VSS sg13_lv_nmos w=0.3u l=0.13u           $ minimum inverter
Xboost_inv_p boost_b BOOST VDD VDD sg13_lv_pmos w=0.6u l=0.13u           $ minimum inverter
Xboost_late_inv_n boost_late boost_b VSS VSS sg13_lv_nmos w=0.3u l=0.5u  $ long, delays the dump switch
Xboost_late_inv_p boost_late boost_b VDD VDD sg13_lv_pmos w=0.6u l=0.5u
Xboost_late_b_inv_n boost_late_b boost_late VSS VSS sg13_lv_nmos w=0.3u l=0.5u
Xboost_late_b_inv_p boost_late_b boost_late VDD VDD sg13_lv_pmos w=0.6u l=0.5u

* bias reference and power-down footer
Xbias_diode IBN IBN footer VSS sg13_lv_nmos w=4u l=1u ng=2               $ 1 uA at about 0.25 V, long for matching
Xbias_pd IBN PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u                      $ holds IBN low in power-down
Xfooter_switch_0 footer PDB footer_switch_1 VSS sg13_lv_nmos w=20u l=0.13u $ 10 mV drop at 10 uA, stacked for low leakage
Xfooter_switch_1 footer_switch_1 PDB VSS VSS sg13_lv_nmos w=20u l=0.13u

* proportional pair, the same in both gears
Xprop_in prop_load_in CSAOUT prop_tail VSS sg13_lv_nmos w=40u l=1u ng=8  $ weak inversion, G_p about 7 uS
Xprop_ref prop_load_ref VCM prop_tail VSS sg13_lv_nmos w=40u l=1u ng=8   $ matches prop_in
Xprop_tail prop_tail IBN footer VSS sg13_lv_nmos w=2u l=1u               $ 0.5 uA
Xprop_load_in prop_load_in prop_load_in VDD VDD sg13_lv_pmos w=8u l=1u   $ diode load, long for matching
Xprop_load_ref prop_load_ref prop_load_ref VDD VDD sg13_lv_pmos w=8u l=1u $ diode load, long for matching
Xprop_load_in_pd_0 prop_load_in PDB prop_load_in_pd_1 VDD sg13_lv_pmos w=0.3u l=0.13u $ power-down pull-up, stacked for leakage
Xprop_load_in_pd_1 prop_load_in_pd_1 PDB VDD VDD sg13_lv_pmos w=0.3u l=0.13u
Xprop_load_ref_pd_0 prop_load_ref PDB prop_load_ref_pd_1 VDD sg13_lv_pmos w=0.3u l=0.13u $ power-down pull-up, stacked for leakage
Xprop_load_ref_pd_1 prop_load_ref_pd_1 PDB VDD VDD sg13_lv_pmos w=0.3u l=0.13u

* PMOS cascode bias for the copies into control
Xcascode_bias cascode_gate cascode_gate VDD VDD sg13_lv_pmos w=0.3u l=4u  $ V_SG about 0.59 V, leaves about 0.2 V on each copy
Xcascode_bias_sink cascode_gate IBN footer VSS sg13_lv_nmos w=1u l=1u    $ 0.25 uA, a quarter of the bias diode

* proportional branch into the splitter
Xprop_source prop_source_high prop_load_ref VDD VDD sg13_lv_pmos w=8u l=1u $ 1:1 copy sets G_p
Xprop_source_cascode control cascode_gate prop_source_high VDD sg13_lv_pmos w=8u l=1u ng=2 $ keeps about 0.2 V on prop_source
Xprop_flip_source prop_flip_high prop_load_in VDD VDD sg13_lv_pmos w=8u l=1u $ matches prop_source
Xprop_flip_source_cascode prop_flip cascode_gate prop_flip_high VDD sg13_lv_pmos w=8u l=1u ng=2 $ matches prop_source_cascode
Xprop_flip_cascode prop_flip prop_flip prop_flip_low VSS sg13_lv_nmos w=4u l=1u $ cascode diode
Xprop_flip prop_flip_low prop_flip_low VSS VSS sg13_lv_nmos w=4u l=1u    $ diode for the sink copy
Xprop_sink_cascode control prop_flip prop_sink_low VSS sg13_lv_nmos w=4u l=1u $ matches the cascode diode
Xprop_sink prop_sink_low prop_flip_low VSS VSS sg13_lv_nmos w=4u l=1u    $ matches the diode

* integral path, fixed share: a pair of its own at G_i, always on C_s
* It runs at about 1 nA a side, so its loads and mirrors are long, and the NMOS stay several times
* above the floor of long devices at ff_hot. Its poles sit near 30 kHz, far above the normal loop's zero.
Xint_in int_load_in CSAOUT int_tail VSS sg13_lv_nmos w=40u l=1u ng=8     $ matches prop_in
Xint_ref int_load_ref VCM int_tail VSS sg13_lv_nmos w=40u l=1u ng=8      $ matches prop_in
Xint_tail int_tail int_tail_diode footer VSS sg13_lv_nmos w=0.3u l=8u  $ copy of int_tail_diode, about 3.5 nA
Xint_tail_diode int_tail_diode int_tail_diode footer VSS sg13_lv_nmos w=0.3u l=8u $ 90 nA/sq, above the ff_hot floor
Xint_tail_diode_pd int_tail_diode PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ power-down pull-down
Xint_tail_source int_tail_diode int_tail_gate VDD VDD sg13_lv_pmos w=0.5u l=2u $ 1:18 of the reference diode
Xint_tail_reference int_tail_gate int_tail_gate VDD VDD sg13_lv_pmos w=9u l=2u ng=18 $ 18 fingers as wide as the copy
Xint_tail_reference_pd_0 int_tail_gate PDB int_tail_reference_pd_1 VDD sg13_lv_pmos w=0.3u l=0.13u $ power-down pull-up
Xint_tail_reference_pd_1 int_tail_reference_pd_1 PDB VDD VDD sg13_lv_pmos w=0.3u l=0.13u
Xint_tail_stack_0 int_tail_gate IBN int_tail_stack_1 VSS sg13_lv_nmos w=2.0u l=1u $ 8 units as wide as the bias diode's fingers, 1:16 of it
Xint_tail_stack_1 int_tail_stack_1 IBN int_tail_stack_2 VSS sg13_lv_nmos w=2.0u l=1u
Xint_tail_stack_2 int_tail_stack_2 IBN int_tail_stack_3 VSS sg13_lv_nmos w=2.0u l=1u
Xint_tail_stack_3 int_tail_stack_3 IBN int_tail_stack_4 VSS sg13_lv_nmos w=2.0u l=1u
Xint_tail_stack_4 int_tail_stack_4 IBN int_tail_stack_5 VSS sg13_lv_nmos w=2.0u l=1u
Xint_tail_stack_5 int_tail_stack_5 IBN int_tail_stack_6 VSS sg13_lv_nmos w=2.0u l=1u
Xint_tail_stack_6 int_tail_stack_6 IBN int_tail_stack_7 VSS sg13_lv_nmos w=2.0u l=1u
Xint_tail_stack_7 int_tail_stack_7 IBN footer VSS sg13_lv_nmos w=2.0u l=1u
Xint_load_in int_load_in int_load_in VDD VDD sg13_lv_pmos w=1.5u l=13u $ diode load
Xint_load_ref int_load_ref int_load_ref VDD VDD sg13_lv_pmos w=1.5u l=13u $ matches int_load_in
Xint_load_in_pd_0 int_load_in PDB int_load_in_pd_1 VDD sg13_lv_pmos w=0.3u l=0.13u $ power-down pull-up, stacked for leakage
Xint_load_in_pd_1 int_load_in_pd_1 PDB VDD VDD sg13_lv_pmos w=0.3u l=0.13u
Xint_load_ref_pd_0 int_load_ref PDB int_load_ref_pd_1 VDD sg13_lv_pmos w=0.3u l=0.13u $ power-down pull-up, stacked for leakage
Xint_load_ref_pd_1 int_load_ref_pd_1 PDB VDD VDD sg13_lv_pmos w=0.3u l=0.13u
* Every copy is cascoded so that it sits at its diode's V_DS, which keeps the path's systematic offset
* under a millivolt; uncascoded, the copies' channel-length modulation held CSAOUT 5 to 10 mV low.
Xint_source int_source_high int_load_ref VDD VDD sg13_lv_pmos w=1.5u l=13u $ 1:1 copy onto C_s
Xint_source_cascode integ int_pcascode_gate int_source_high VDD sg13_lv_pmos w=1.5u l=13u $ same size as the copy
Xint_flip_source int_flip_high int_load_in VDD VDD sg13_lv_pmos w=1.5u l=13u $ 1:1 copy into the flip diode
Xint_flip_source_cascode int_flip int_pcascode_gate int_flip_high VDD sg13_lv_pmos w=1.5u l=13u $ matches int_source_cascode
Xint_flip_cascode int_flip int_cascode_gate int_flip_low VSS sg13_lv_nmos w=0.57u l=36u $ low-voltage cascode
Xint_flip int_flip_low int_flip VSS VSS sg13_lv_nmos w=0.57u l=36u      $ 70 nA/sq, V_GS near 0.1 V at ff_hot
Xint_sink_cascode integ int_cascode_gate int_sink_low VSS sg13_lv_nmos w=0.57u l=36u $ matches int_flip_cascode
Xint_sink int_sink_low int_flip VSS VSS sg13_lv_nmos w=0.57u l=36u      $ matches int_flip
* start-up from the steered pair's nodes while RST is high
* At 2 nA a side the loads come down from VDD and the flip diode up from VSS in about 40 us at ss_cold, and
* until the flip is up the source copy alone feeds C_s: an offset of up to 2 nA that drifted under the boosted
* loop and left about 5 pA at IN when BOOST fell. While RST is high each node is held at its twin in the
* steered pair, which runs at about the same current density and settles within 2 us, so the branch starts
* within a few tens of mV of its operating point. Once RST falls the switches sit with their gates beyond the
* rails, so they leak nothing into the branch.
Xint_load_in_start int_load_in rst_b extra_load_in VDD sg13_lv_pmos w=0.3u l=0.13u $ minimum switch
Xint_load_ref_start int_load_ref rst_b extra_load_ref VDD sg13_lv_pmos w=0.3u l=0.13u $ minimum switch
Xint_flip_start int_flip RST extra_flip VSS sg13_lv_nmos w=0.3u l=0.13u $ minimum switch, extra_flip is 80 mV higher at ss_cold

* cascode gates of the integral branches, about 0.1 V beyond the cascodes' own V_GS, so that the copies keep
* working with the hold node 0.35 V either side of VCM at ss_cold. Each diode copies a cascode at 18 times
* its current density.
Xint_cascode_source int_cascode_gate int_tail_gate VDD VDD sg13_lv_pmos w=4.5u l=2u ng=9 $ 9 fingers of int_tail_source, 32 nA
Xint_cascode_diode int_cascode_gate int_cascode_gate VSS VSS sg13_lv_nmos w=0.57u l=36u $ same size as the cascodes
Xint_cascode_pd int_cascode_gate PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ power-down pull-down
Xextra_cascode_source extra_cascode_gate cascode_gate VDD VDD sg13_lv_pmos w=0.3u l=4u $ copy of cascode_bias, 0.25 uA
Xextra_cascode_diode extra_cascode_gate extra_cascode_gate VSS VSS sg13_lv_nmos w=0.6u l=5u $ 1/17 of the cascode's W/L at 1.4 times its current
Xextra_cascode_pd extra_cascode_gate PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ power-down pull-down
Xint_pcascode_sink int_pcascode_gate int_cascode_gate VSS VSS sg13_lv_nmos w=0.57u l=36u $ copy of int_cascode_diode, 32 nA
Xint_pcascode_diode int_pcascode_gate int_pcascode_gate VDD VDD sg13_lv_pmos w=1.5u l=13u $ same size as the PMOS cascodes
Xint_pcascode_pd int_pcascode_gate PDB VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ power-down pull-up
Xextra_pcascode_sink extra_pcascode_gate extra_cascode_gate VSS VSS sg13_lv_nmos w=0.6u l=5u $ copy of extra_cascode_diode, 0.25 uA
Xextra_pcascode_diode extra_pcascode_gate extra_pcascode_gate VDD VDD sg13_lv_pmos w=0.67u l=1u $ 1/13 of the cascode's W/L at 1.4 times its current
Xextra_pcascode_pd extra_pcascode_gate PDB VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ power-down pull-up

* integral path, steered share: a second pair at (K^2 - 1) G_i, running in both gears
Xextra_in extra_load_in CSAOUT extra_tail VSS sg13_lv_nmos w=40u l=1u ng=8 $ matches prop_in
Xextra_ref extra_load_ref VCM extra_tail VSS sg13_lv_nmos w=40u l=1u ng=8  $ matches prop_in
Xextra_tail extra_tail IBN footer VSS sg13_lv_nmos w=1.2u l=1u             $ 300 nA
Xextra_load_in extra_load_in extra_load_in VDD VDD sg13_lv_pmos w=8u l=1u $ diode load, long for matching
Xextra_load_ref extra_load_ref extra_load_ref VDD VDD sg13_lv_pmos w=8u l=1u $ diode load, long for matching
Xextra_load_in_pd_0 extra_load_in PDB extra_load_in_pd_1 VDD sg13_lv_pmos w=0.3u l=0.13u $ power-down pull-up, stacked for leakage
Xextra_load_in_pd_1 extra_load_in_pd_1 PDB VDD VDD sg13_lv_pmos w=0.3u l=0.13u
Xextra_load_ref_pd_0 extra_load_ref PDB extra_load_ref_pd_1 VDD sg13_lv_pmos w=0.3u l=0.13u $ power-down pull-up, stacked for leakage
Xextra_load_ref_pd_1 extra_load_ref_pd_1 PDB VDD VDD sg13_lv_pmos w=0.3u l=0.13u
Xextra_source extra_source_high extra_load_ref VDD VDD sg13_lv_pmos w=9.2u l=1u $ sets (K^2 - 1) G_i
Xextra_source_cascode extra extra_pcascode_gate extra_source_high VDD sg13_lv_pmos w=9.2u l=1u $ output resistance far above R_b
Xextra_flip_source extra_flip_high extra_load_in VDD VDD sg13_lv_pmos w=9.2u l=1u $ matches extra_source
Xextra_flip_source_cascode extra_flip extra_pcascode_gate extra_flip_high VDD sg13_lv_pmos w=9.2u l=1u $ matches extra_source_cascode
Xextra_flip_cascode extra_flip extra_cascode_gate extra_flip_low VSS sg13_lv_nmos w=2u l=1u $ low-voltage cascode
Xextra_flip extra_flip_low extra_flip VSS VSS sg13_lv_nmos w=2u l=1u $ diode for the sink copy
Xextra_sink_cascode extra extra_cascode_gate extra_sink_low VSS sg13_lv_nmos w=2u l=1u $ matches extra_flip_cascode
Xextra_sink extra_sink_low extra_flip VSS VSS sg13_lv_nmos w=2u l=1u $ matches extra_flip

* steering and hold
* The steered share goes to C_s in boost and to VCM otherwise, and while RST is high all of it goes to VCM,
* so no branch current ever stops. The dump switches close on the late copies of BOOST, after the share has
* left the hold node, so the hold node never sees VCM through two switches.
Xextra_on_n extra BOOST integ VSS sg13_lv_nmos w=0.3u l=0.13u            $ minimum switch
Xextra_on_p extra boost_b integ VDD sg13_lv_pmos w=0.3u l=0.13u          $ minimum switch
Xextra_dump_n_0 extra boost_late_b extra_dump_n_1 VSS sg13_lv_nmos w=0.3u l=0.13u $ stacked, leaks onto the share's node only
Xextra_dump_n_1 extra_dump_n_1 boost_late_b VCM VSS sg13_lv_nmos w=0.3u l=0.13u
Xextra_dump_p_0 extra boost_late extra_dump_p_1 VDD sg13_lv_pmos w=0.3u l=0.13u
Xextra_dump_p_1 extra_dump_p_1 boost_late VCM VDD sg13_lv_pmos w=0.3u l=0.13u
Xinteg_on_n integ rst_b hold VSS sg13_lv_nmos w=0.3u l=0.13u             $ minimum switch
Xinteg_on_p integ RST hold VDD sg13_lv_pmos w=0.3u l=0.13u               $ minimum switch
Xinteg_dump_n_0 integ RST integ_dump_n_1 VSS sg13_lv_nmos w=0.3u l=0.13u $ stacked, leaks onto the hold node
Xinteg_dump_n_1 integ_dump_n_1 RST VCM VSS sg13_lv_nmos w=0.3u l=0.13u
Xinteg_dump_p_0 integ rst_b integ_dump_p_1 VDD sg13_lv_pmos w=0.3u l=0.13u $ stacked, leaks onto the hold node
Xinteg_dump_p_1 integ_dump_p_1 rst_b VCM VDD sg13_lv_pmos w=0.3u l=0.13u
* The park switches hold C_s itself, not the hold node, because R_b would slow the park to 8 us.
* The PMOS carries the park at ss_cold, where the NMOS has under 0.5 V of drive at VCM; it charges C_s
* from a cold power-up within 2 us. Stacked, it leaks about 0.1 nA onto C_s at ff_hot, in both gears alike.
Xpark_n_0 hold_plate PD park_n_1 VSS sg13_lv_nmos w=1u l=0.13u           $ pulls C_s up from zero at power-up
Xpark_n_1 park_n_1 PD VCM VSS sg13_lv_nmos w=1u l=0.13u
Xpark_p_0 hold_plate PDB park_p_1 VDD sg13_lv_pmos w=2u l=0.13u          $ parks C_s at VCM
Xpark_p_1 park_p_1 PDB VCM VDD sg13_lv_pmos w=2u l=0.13u

* C_s and the boost resistor R_b, which carries no current at balance
* R_b is part rhigh and part rppd. In rhigh alone it spread 2:1 from ss_cold (wcs, 0 C) to ff_hot (bcs, 70 C),
* and the boosted zero 1/(R_b C_s) with it, from 0.19 to 0.37 of K w1. The boosted loop was then overdamped at
* ss_cold, where its slow root of about 1.1e5 1/s set the wake-up, while a lower R_b took the margin at ff_hot.
* With the rppd share the spread is 1.7:1, and the loop is near critical damping at ss_cold.
Xboost_resistor_high hold boost_middle VSS rhigh w=0.5u l=238u b=0     $ 0.77 MOhm at tt, 20 segments of 11.9 um
Xboost_resistor_poly boost_middle hold_plate VSS rppd w=0.5u l=655.2u b=0 $ 0.33 MOhm at tt, 48 segments of 13.65 um
Xboost_short_n hold boost_late_b hold_plate VSS sg13_lv_nmos w=0.3u l=0.13u $ shorts R_b in the normal gear
Xboost_short_p hold boost_late hold_plate VDD sg13_lv_pmos w=0.3u l=0.13u
Xhold hold_plate VSS cap_cmim w=63u l=63u                                      $ C_s

* hold-node transconductor into the splitter
Xgm_hold gm_load hold gm_source_a VSS sg13_lv_nmos w=10u l=1u ng=2  $ small gate keeps the R_b pole high
Xgm_ref gm_ref_load VCM gm_source_b VSS sg13_lv_nmos w=10u l=1u ng=2 $ matches gm_hold
Xgm_degeneration gm_source_a gm_source_b VSS rhigh w=0.5u l=37u          $ about 100 kOhm sets G_m2
Xgm_tail_a gm_source_a IBN footer VSS sg13_lv_nmos w=12u l=1u ng=6       $ 3 uA, output range 6 uA, over 3 nA at IN at ss_cold
Xgm_tail_b gm_source_b IBN footer VSS sg13_lv_nmos w=12u l=1u ng=6       $ matches gm_tail_a
Xgm_load gm_load gm_load VDD VDD sg13_lv_pmos w=16u l=1u ng=4            $ diode load, low V_SG at 4.8 uA
Xgm_ref_load gm_ref_load gm_ref_load VDD VDD sg13_lv_pmos w=16u l=1u ng=4 $ matches gm_load
Xgm_source gm_source_high gm_load VDD VDD sg13_lv_pmos w=16u l=1u ng=4   $ 1:1 copy into the splitter
Xgm_source_cascode control cascode_gate gm_source_high VDD sg13_lv_pmos w=16u l=1u ng=4 $ same size as gm_source, about 0.2 V on it
Xgm_flip_source gm_flip_high gm_ref_load VDD VDD sg13_lv_pmos w=16u l=1u ng=4 $ matches gm_source
Xgm_flip_source_cascode gm_flip cascode_gate gm_flip_high VDD sg13_lv_pmos w=16u l=1u ng=4 $ matches gm_source_cascode
Xgm_flip_cascode gm_flip gm_flip gm_flip_low VSS sg13_lv_nmos w=8u l=1u  $ cascode diode
Xgm_flip gm_flip_low gm_flip_low VSS VSS sg13_lv_nmos w=8u l=1u          $ diode for the sink copy
Xgm_sink_cascode control gm_flip gm_sink_low VSS sg13_lv_nmos w=8u l=1u  $ matches the cascode diode
Xgm_sink gm_sink_low gm_flip_low VSS VSS sg13_lv_nmos w=8u l=1u          $ matches the diode
Xgm_load_pd_0 gm_load PDB gm_load_pd_1 VDD sg13_lv_pmos w=0.3u l=0.13u   $ power-down pull-up
Xgm_load_pd_1 gm_load_pd_1 PDB VDD VDD sg13_lv_pmos w=0.3u l=0.13u
Xgm_ref_load_pd_0 gm_ref_load PDB gm_ref_load_pd_1 VDD sg13_lv_pmos w=0.3u l=0.13u $ power-down pull-up
Xgm_ref_load_pd_1 gm_ref_load_pd_1 PDB VDD VDD sg13_lv_pmos w=0.3u l=0.13u

* class-AB splitter and its replica
Xsplit_n source_mirror gate_n control VSS sg13_lv_nmos w=4u l=0.13u      $ weak inversion to a few uA
Xsplit_p sink_mirror gate_p control VDD sg13_lv_pmos w=8u l=0.13u        $ weak inversion to a few uA
Xreplica_mirror_0 gate_n gate_n VDD VDD sg13_lv_pmos w=37.5u l=0.5u ng=250 $ copy of the source mirror input
Xreplica_n gate_n gate_n replica VSS sg13_lv_nmos w=4u l=0.13u           $ copy of split_n
Xreplica_p gate_p gate_p replica VDD sg13_lv_pmos w=8u l=0.13u           $ copy of split_p
Xquiescent_0 gate_p IBN quiescent_1 VSS sg13_lv_nmos w=2.0u l=1u $ I_q = 26 nA, 1:38 of the bias diode
Xquiescent_1 quiescent_1 IBN quiescent_2 VSS sg13_lv_nmos w=2.0u l=1u
Xquiescent_2 quiescent_2 IBN quiescent_3 VSS sg13_lv_nmos w=2.0u l=1u
Xquiescent_3 quiescent_3 IBN quiescent_4 VSS sg13_lv_nmos w=2.0u l=1u
Xquiescent_4 quiescent_4 IBN quiescent_5 VSS sg13_lv_nmos w=2.0u l=1u
Xquiescent_5 quiescent_5 IBN quiescent_6 VSS sg13_lv_nmos w=2.0u l=1u
Xquiescent_6 quiescent_6 IBN quiescent_7 VSS sg13_lv_nmos w=2.0u l=1u
Xquiescent_7 quiescent_7 IBN quiescent_8 VSS sg13_lv_nmos w=2.0u l=1u
Xquiescent_8 quiescent_8 IBN quiescent_9 VSS sg13_lv_nmos w=2.0u l=1u
Xquiescent_9 quiescent_9 IBN quiescent_10 VSS sg13_lv_nmos w=2.0u l=1u
Xquiescent_10 quiescent_10 IBN quiescent_11 VSS sg13_lv_nmos w=2.0u l=1u
Xquiescent_11 quiescent_11 IBN quiescent_12 VSS sg13_lv_nmos w=2.0u l=1u
Xquiescent_12 quiescent_12 IBN quiescent_13 VSS sg13_lv_nmos w=2.0u l=1u
Xquiescent_13 quiescent_13 IBN quiescent_14 VSS sg13_lv_nmos w=2.0u l=1u
Xquiescent_14 quiescent_14 IBN quiescent_15 VSS sg13_lv_nmos w=2.0u l=1u
Xquiescent_15 quiescent_15 IBN quiescent_16 VSS sg13_lv_nmos w=2.0u l=1u
Xquiescent_16 quiescent_16 IBN quiescent_17 VSS sg13_lv_nmos w=2.0u l=1u
Xquiescent_17 quiescent_17 IBN quiescent_18 VSS sg13_lv_nmos w=2.0u l=1u
Xquiescent_18 quiescent_18 IBN footer VSS sg13_lv_nmos w=2.0u l=1u
Xgate_p_pd_0 gate_p PDB gate_p_pd_1 VDD sg13_lv_pmos w=0.3u l=0.13u      $ turns split_p off in power-down
Xgate_p_pd_1 gate_p_pd_1 PDB VDD VDD sg13_lv_pmos w=0.3u l=0.13u

* attenuator mirrors
Xsink_mirror_0 sink_mirror sink_mirror sink_mirror_1 VSS sg13_lv_nmos w=37.35u l=0.13u ng=249 $ N = 996 against sink_out
Xsink_mirror_1 sink_mirror_1 sink_mirror VSS VSS sg13_lv_nmos w=37.35u l=0.13u ng=249
Xsource_mirror_0 source_mirror source_mirror VDD VDD sg13_lv_pmos w=37.5u l=0.5u ng=250 $ N = 1000 against source_out
Xsink_mirror_pd_0 sink_mirror PD sink_mirror_pd_1 VSS sg13_lv_nmos w=0.3u l=0.13u $ power-down pull-down
Xsink_mirror_pd_1 sink_mirror_pd_1 PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u
Xsource_mirror_pd_0 source_mirror PDB source_mirror_pd_1 VDD sg13_lv_pmos w=0.3u l=0.13u $ power-down pull-up
Xsource_mirror_pd_1 source_mirror_pd_1 PDB VDD VDD sg13_lv_pmos w=0.3u l=0.13u

* output stacks at IN
Xsink_out_0 IN sink_mirror sink_out_1 VSS sg13_lv_nmos w=0.15u l=0.13u $ 8 x 0.15u/0.13u
Xsink_out_1 sink_out_1 sink_mirror sink_out_2 VSS sg13_lv_nmos w=0.15u l=0.13u
Xsink_out_2 sink_out_2 sink_mirror sink_out_3 VSS sg13_lv_nmos w=0.15u l=0.13u
Xsink_out_3 sink_out_3 sink_mirror sink_out_4 VSS sg13_lv_nmos w=0.15u l=0.13u
Xsink_out_4 sink_out_4 sink_mirror sink_out_5 VSS sg13_lv_nmos w=0.15u l=0.13u
Xsink_out_5 sink_out_5 sink_mirror sink_out_6 VSS sg13_lv_nmos w=0.15u l=0.13u
Xsink_out_6 sink_out_6 sink_mirror sink_out_7 VSS sg13_lv_nmos w=0.15u l=0.13u
Xsink_out_7 sink_out_7 sink_mirror VSS VSS sg13_lv_nmos w=0.15u l=0.13u
Xsource_out_0 IN source_mirror source_out_1 VDD sg13_lv_pmos w=0.15u l=0.5u $ 4 x 0.15u/0.5u
Xsource_out_1 source_out_1 source_mirror source_out_2 VDD sg13_lv_pmos w=0.15u l=0.5u
Xsource_out_2 source_out_2 source_mirror source_out_3 VDD sg13_lv_pmos w=0.15u l=0.5u
Xsource_out_3 source_out_3 source_mirror VDD VDD sg13_lv_pmos w=0.15u l=0.5u
* Each stack's inner nodes stand still as the gate moves (in weak inversion every unit's current scales
* alike), but near balance, where a stack carries only its standing current, they are held by about 1 nS
* and the units' gate overlaps pull them after the gate, which put a pole near 200 kHz in the sink's
* current, under three times the boosted crossing. A MOS capacitor from each upper inner node to the stack's
* own rail holds it; lower nodes are held by the units under them, which conduct n - k times more.
Xsink_cap_1 VSS sink_out_1 VSS VSS sg13_lv_nmos w=2u l=1u ng=4    $ 3 to 4 fF in depletion, near 0.1 V tunnels next to nothing
Xsink_cap_2 VSS sink_out_2 VSS VSS sg13_lv_nmos w=2u l=1u ng=4    $ matches sink_cap_1
Xsource_cap_1 VDD source_out_1 VDD VDD sg13_lv_pmos w=2u l=1u ng=4 $ about 4 fF in depletion, to VDD, the stack's own rail

.ends servo
