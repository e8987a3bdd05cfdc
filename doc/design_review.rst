Design review
=============

The plan of the channel was read by reviewers who had no part in it, working concrete cases by hand.
The table keeps each finding, how the design answers it, and the bench, row or test that covers it.
Rows name the specification's limits as they stand in ``signoff/lizard_ohm.limits.toml``.
Where the cover is not built yet, the item is on ``signoff/pending``.

First reading
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - A source-sink pair driven through a fixed level shift needs an NMOS gate below VSS to source 3 nA, and passes 0.1 to 0.3 nA at ff_hot with its gates on the rails.
     - high
     - The servo reaches IN through a class-AB current attenuator whose output devices take their gates from diode-connected mirror inputs.
     - servo bench (servo_standing, servo_range) at every corner; pm_servo at +-3 nA
   * - DR-2
     - With a voltage-mode servo the zero needs about 200 pF of C_s and the high-pass corner moves 30 times between 100 pA and 3 nA.
     - high
     - Mirrors in weak inversion are linear in current, so the loop gain does not depend on the pore current and C_s is a few pF.
     - pm_servo at 0, 100 pA and +-3 nA; highpass at every corner
   * - DR-3
     - Raising only the servo's tail current leaves the slow root near wz, and about 110 pA of error remain at the wake-up read.
     - high
     - BOOST scales w1 and wz together; the integrator is parked in power-down and frozen while RST is high.
     - wakeup at +-1 nA at every corner
   * - DR-4
     - Ten flip-flops clocked at 1 MHz in power-down draw about 300 nA at ff_hot, and the pd bench cannot see logic current under d_cosim.
     - high
     - An OR gate, the only cell on CLK, holds the clock high while PD is high and once READY is high, so no cell switches in power-down. The sequencer is seven flip-flops and twelve gates, with its synchroniser in the first two flip-flops of its counter (``doc/power_down.rst``).
     - powerdown_current at every corner, with the routed sequencer on the kit's standard-cell transistors and CLK running in the pd bench; at commit 33b1a51 the logic draws 97 nA at ff_hot, within its 100 nA share, and the channel 213 nA; ``make pd-cells`` gives each cell's share
   * - DR-5
     - Treating the differentiator's loop as a separate pole puts the bandwidth estimate about 21 % low.
     - medium
     - The differentiator's GBW is set for Q near 0.63, and the model must carry the coupled form.
     - bandwidth at every corner; model_bandwidth, whose model carries the coupled form, at every corner
   * - DR-6
     - In reset the CSA is a follower through the switch, with under 50 deg of margin for R_on between 2.5 and 100 kOhm.
     - medium
     - R_on is kept out of that window at every corner.
     - pm_csa with rst 0 and 1 at every corner
   * - DR-7
     - Minimum-size output devices spread the standing current 2.3 times over 20 samples.
     - medium
     - Output stacks of at least 1 um^2 of gate, nominal standing current 10 to 30 pA.
     - servo_standing_mismatch, 20 samples
   * - DR-8
     - The noise budget used nominal Z_T and C_in, and sums to 4.56 pA at ss_hot.
     - medium
     - The budget is written at ss_hot.
     - noise at every corner; noise_stretch printed
   * - DR-9
     - The sink that absorbs the pore current makes its own full shot noise, and the bench's DC source is noiseless.
     - medium
     - The shot line counts the sink, the source and the leakage in full; the pore model stays the specification's.
     - noise at every corner; the note in the datasheet's noise section
   * - DR-10
     - Long output devices pass 0.6 to 1.2 nA at V_GS = 0 at ff_hot.
     - high
     - The output devices are high-threshold stacks of minimum-length units.
     - pd bench prints the floor at the end of its power-down run; servo_standing at every corner
   * - DR-11
     - A 1000:1 mirror of matched units puts its pole at balance near 10 kHz, under the boosted crossing.
     - high
     - The mirror input is a short wide device, so its gate is small, and BOOST raises the quiescent current.
     - pm_servo at 0, 100 pA and +-3 nA with boost 0 and 1
   * - DR-12
     - The boosted loop had not settled when BOOST fell, leaving 75 to 153 pA.
     - high
     - K = 16 on both roots, RST for 6 cycles and BOOST to cycle 40.
     - wakeup at +-1 nA at every corner
   * - DR-13
     - Dropping the proportional gain steps the current at IN by 35 pA per mV of CSA offset.
     - high
     - One input pair drives both paths as scaled branches, and BOOST scales branch currents only.
     - wakeup and wakeup_mismatch

Second reading
--------------

A second reading of the plan, again by hand, raised four more cases.
Each was checked against the first cut with the shortest run that shows it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Answer
     - Covered by
   * - R2-1
     - The proportional and integral branches carry their own mirror errors, so when BOOST falls the proportional branch's standing current steps and the slow loop cannot remove it by the read. Passing would need the branches matched to about 0.3 %.
     - high
     - Holds, and shows even without mismatch: at typical BOOST's fall steps the current at IN by 130 to 190 pA at +1 nA (wake bench, schematic, signoff run at commit cf37181). Still open. Most of the step comes from the splitter's input node moving with the quiescent current against uncascoded sources. A resistor in series with C_s, fed by the one integral branch, would be bumpless by construction, but at a 6 pF C_s it needs about 9 MOhm of rhigh, whose noise reaches IN at about 1 pA rms, so it was not taken in this first cut. The rebuilt servo answers it (DR-14).
     - wakeup and wakeup_mismatch at +-1 nA
   * - R2-2
     - Injecting at one of the servo's two outputs leaves the other path closed and reads 54 deg where the loop has 33 deg.
     - high
     - loop_servo injects at the servo's input from CSAOUT, the one wire that carries both paths. The method is checked by ``tests/cases/pi_loop.sp``, a PI loop of known margin opened the same way, whose measured margin must match the analytic 72.4 deg.
     - pm_servo; ``tests/test_benches.py``
   * - R2-3
     - No bench simulates the extracted core, so 0.3 pF of layout wiring at IN could push the noise over its limit unseen.
     - high
     - csa_core is drawn (``layout/csa_core.py``) with its configuration of kind analog, and every channel bench runs on the extracted core.
     - pm_csa_drawn; every row of the channel
   * - R2-4
     - Powering up with PD low can start the counter at or past 40, so READY is high while C_s was never parked and IN never reset.
     - medium
     - PD is the sequencer's only reset, and the port table now states that PD must be held high until VDD, IBIAS and CLK are valid.
     - port table in the README and the datasheet; sequencer_reset, from unknown state with PD held high

Review of the first cut
-----------------------

The first cut was read as netlists and waveforms and rerun at tt, ss_hot and ff_hot, and the revised gear shift was then read by hand.
The servo was rebuilt on the revised plan, and each case below names the row or run that now covers it.
Figures come from the sign-off run named in the README unless a case names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-14
     - Switching the integral pair's tail by K squared moves every diode node of the branch by about 0.16 to 0.20 V, and the NMOS flip mirror's node charge lands on C_s as 5 to 49 pA at IN.
     - high
     - No tail is switched. A fixed integral pair at G_i always feeds C_s, and a second pair at (K squared - 1) G_i runs in both gears while BOOST steers its output between C_s and VCM; R_b in series with C_s is shorted in the normal gear. Both pairs keep their currents at the shift, so no node that holds charge moves.
     - wakeup and wakeup_mismatch at +-1 nA; the wake bench prints the step at BOOST's fall (boost_step_pa)
   * - DR-15
     - At 1/K squared of its boosted density the integral branch runs under the V_GS = 0 floor of long NMOS at ff_hot.
     - high
     - Each integral pair runs at one density in both gears. The fixed pair's NMOS (0.57 um by 36 um) run at about 70 nA per square, several times the floor of long NMOS at ff_hot, and its tail comes from a reference of its own whose ratio holds over corners (3.3 to 5.1 nA).
     - highpass, pm_servo and wakeup at ff_hot; servo bench at ff_hot
   * - DR-16
     - The first cut's step at BOOST's fall did not scale with the leakage, so the wake-up failed at small leakages too.
     - high
     - The shift is bumpless by construction (DR-14). ``make wake-sweep`` runs the wake bench at -1, -0.3, 0, +0.3 and +1 nA at tt and ff_hot outside CI, and its figures are in ``doc/wake_sweep.rst``.
     - wakeup at +-1 nA in CI; ``make wake-sweep``
   * - DR-17
     - A 10 mV step on VDD puts about 1 nA into IN at tt.
     - medium
     - Closed by DR-24: the psr bench and the project's own row supply_rejection (at most 2 nA/V from VDD at 100 kHz). The first psr run read 72 nA/V at tt; the sign-off run at commit 86ba89c reads 0.26 to 0.75 nA/V over the corners.
     - supply_rejection at every corner; ``make supply-step``
   * - DR-18
     - The servo held CSAOUT about 46 mV below VCM at ff_hot with no pore current.
     - medium
     - Two causes. The first cut's integral copies ran under the leakage floor at ff_hot (DR-15), and the fixed pair's uncascoded copies sat at other V_DS than their diodes, which alone held CSAOUT 5 to 10 mV low. Every integral copy is now cascoded; what is left is under 5 mV at ff_hot and under 1 mV elsewhere. The servo bench prints CSAOUT - VCM at zero current (offset_mv) beside the range.
     - servo_range at every corner; offset_mv in the servo bench
   * - DR-19
     - The boosted loop's error is twice its current at the start and decays at about K w1 / 2, and w1 is slowest at ff_hot.
     - medium
     - In this servo w1 is slowest at ss_hot and ss_cold, not at ff_hot. K is about 10 (K squared about 100), RST ends 5 clock edges after the release and BOOST 48 edges after it (47 to 48 us at 1 MHz, by the phase of the release), which leaves 43 us of boosted settling, and the wake bench prints the boosted loop's residual just before BOOST's fall (boost_residual_pa).
     - wakeup at every corner
   * - DR-20
     - The first cut had 30 deg with BOOST high at balance at ss_cold.
     - medium
     - I_q no longer changes with BOOST. What set the first cut's margin at balance was the attenuator's output stacks: 26 and 52 series minimum devices at about 10 pA, whose internal nodes put a pole near 25 kHz, under the boosted crossing. The stacks are now 8 NMOS of 0.15 um and 4 PMOS of 0.15 um by 0.5 um, with the same V_GS = 0 floor, and I_q is 26 nA.
     - pm_servo at idc 0, 100 pA and +-3 nA with boost 0 and 1, every corner

Review of the signed-off channel
--------------------------------

The signed-off channel (every row met at commit 790f311) was read as waveforms and rerun on its extracted core beyond the rows' conditions, and the revised plan was read once more by hand.
The figures in the Fix column come from the sign-off run at commit 86ba89c (``signoff run signoff/lizard_ohm.toml``, the drawn core extracted, the differentiator and the bias from their schematics) unless a run is named.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-21
     - PD is asynchronous, and the wake bench released it at the one phase against CLK where BOOST fell 49.5 us after the release. Released 20 ns after a CLK rising edge, BOOST fell 49.98 us after it, and the transient of its fall (about 150 pA input-referred, over in about 0.6 us) landed in the read window: 42 to 174 pA at tt and ss_cold.
     - high
     - BOOST now ends after 46 cycles of the synchronised count, so at the latest phase it falls 47 to 48 us after the release and 2.02 us before the read at every corner (boost_lead_us). The wake bench releases PD 20 ns after a CLK rising edge, the latest phase; wakeup reads 3.08 pA at worst (ff_hot, -1 nA) and wakeup_mismatch 5.18 pA (tt, -1 nA, sample 6), both under the 10 pA that the revised rule allows.
     - wakeup and wakeup_mismatch at the latest phase; ``make wake-sweep`` over the phase (``doc/wake_sweep.rst``)
   * - DR-22
     - The step at BOOST's fall scales with what the boosted loop leaves, so BOOST cannot simply end earlier: at ss_cold and -1 nA the loop left 7.2 pA and the fall stepped -24.5 pA.
     - high
     - R_b was all rhigh, whose spread left the boosted zero at 0.19 of K w1 at ss_cold, an overdamped loop whose slow root set the wake-up. R_b is now part rhigh and part rppd (spread about 1.7:1). At ss_cold and -1 nA the residual is 2.2 pA and the step -8.6 pA, and the error at the read 2.8 pA; pm_servo with BOOST high reads 50.9 deg at worst (ff_hot, 100 pA).
     - wakeup at every corner; the wake bench's boost_residual_pa and boost_step_pa; pm_servo with boost 1
   * - DR-23
     - The sequencer raised READY on the edge that cleared BOOST, so OUT was not valid for about 0.6 us after READY rose.
     - medium
     - READY has a count of its own and rises one clock cycle after BOOST's fall, 48.98 us after the release at the latest phase at every corner. The project's own row ready_valid reads OUT from READY's rise to the end of the read: 3.09 pA at worst (ss_cold, -1 nA).
     - the sequencer's testbench (READY exactly one cycle after BOOST's fall, BOOST no later than 48 us and READY no later than 50 us after the release, at several phases); ready_valid; the planted fault wake_seq_ready_with_boost
   * - DR-24
     - A 10 mV, 1 us step on VDD put 1.15 nA into IN at tt, and the input-referred supply gain was 72 nA/V at 100 kHz: the gates of the input pair's cascodes were on VDD, so the IN-side device's drain followed VDD and its gate-drain capacitance charged IN.
     - high
     - The input pair's cascodes are now two stacked NMOS a side. The lower one's gate is a level set by a diode above the pair's tail, filtered by a pseudo-resistor onto 6 pF returned to INP and shorted by RST; the upper one's gate is VDD through a pseudo-resistor of 25 to 50 MOhm onto 3 pF to VSS (a pole near 1 to 2 kHz), held at VDD in power-down. So no cascode gate follows VDD at the signal's frequencies. The psr bench reads 0.26 to 0.75 nA/V at 100 kHz over the corners (worst at ff_hot), and CSAOUT/VDD is -38 to -45 dB there.
     - the psr bench and the project's own row supply_rejection at every corner; ``make supply-step`` outside CI (10.4 pA at tt at commit 86ba89c, against a target of 20 pA)
   * - DR-25
     - A move of the channel's VSS against VCM reaches IN through the input pair's bulk; a neighbour's wake-up or the sequencer's clock on shared straps makes such moves.
     - medium
     - The psr bench drives the channel's VSS pin alone as well and prints it, with no row: 116 to 137 nA/V at 100 kHz over the corners, CSAOUT following VSS at about 0 dB, a coupling of about 180 to 230 fF into IN. The macro (``layout/macro.py``) gives the logic straps and pins of its own (DVDD, DVSS) at its right edge, and runs the core's VSS line to the VSS strap alone, so that no other block's current and none of the logic's flows in the line that ties the core's substrate; that line still carries the core's own current, and a tie that carries none is open (``signoff/pending``, lizard_ohm_channel:substrate_tie).
     - the psr bench's VSS figures; DRC and LVS of the macro in ``signoff/macro.toml``; partly open
   * - DR-26
     - The sequencer's flow die (120 um square for the stock power grid) fits in no free strip beside the core of a 250 um macro, and the stock grid crosses the macro's straps.
     - medium
     - The flow places the sequencer in a strip of 36 um by 60 um without the stock grid, its Metal1 rails on Metal4 straps of its own that end as pins DVDD and DVSS on the top and bottom edges, and its signal pins on the left edge. The macro places that strip's GDS in its top row beside the differentiator and passes DRC and LVS with the sequencer's cells included.
     - flow_setup, flow_hold and flow_violations on the strip; DRC, LVS and the step row macro_function of ``signoff/macro.toml``
   * - OWN-1
     - A draw in which one output stack of the attenuator is about 3.7 times weak leaves the boosted loop ringing slowly, and the step at BOOST's fall follows CSAOUT's remaining error. Found in this project's runs, not by the review: over 20 samples at tt before the CSA's cascodes changed (commit ca8df18), one such draw read 40.2 pA.
     - medium
     - Not mended; three recorded attempts are in ``doc/failures.rst``. The draws of the current netlist read 5.18 pA at worst in the wakeup_mismatch row at commit 86ba89c and 8.29 pA at commit 6ed43cb, once the bias was simulated from its extraction, and a series gate offset on one stack in scratch runs at tt on the servo of commit ca8df18 read 9.4, 6.6 and 24.8 pA at 2.5, 3 and 3.7 times weak on the sink side.
     - wakeup_mismatch (8 draws); the weak-stack runs are scratch runs, not part of CI
   * - OWN-2
     - Each CLK edge put 21 to 30 pA on OUT of the extracted macro, through C_d and through PD's track beside OUT's.
     - high
     - Sequencer mirrored; READY and CLK leave at its edge; OUT's track apart.
     - macro_wakeup, macro_ready_valid
   * - OWN-3
     - BOOST high, pore current cancelling IN's leakage: 39.6 to 49.5 deg; at standing current the stacks' inner nodes follow the gate.
     - medium
     - MOS capacitors hold the upper inner nodes.
     - pm_servo_balance; the planted fault stack_caps_off

