Design failures
===============

Each failure met while building the channel, with its cause and the fix.

Sequencer counted extra clock edges under co-simulation
-------------------------------------------------------

In the first wake-up run BOOST fell 34 cycles after the synchroniser released, not 40.
The input bridge had a band between its low and high thresholds, so each 2 ns clock edge passed through an unknown state, and Verilog counts both 0 to x and x to 1 as rising edges.
The bridges now switch at one threshold (VDD/2), as a CMOS input does, and the wake bench prints the times of RST's and BOOST's fall.

Loop test case with its feedback reversed
-----------------------------------------

The first PI loop written as a test case for the double injection read 252 deg of margin.
Its servo pulled current out of IN when CSAOUT rose, which is positive feedback.
The servo sources now push current into IN when CSAOUT is above its reference, as the channel's servo does.

Capacitors sized from a measurement that held a resistor's parasitics
---------------------------------------------------------------------

The first channel read 10.85 MOhm at 100 kHz, 8.5 % high.
C_int, C_d and C_f had been sized from an AC run that also held the rppd feedback resistor, and its 19 fF of substrate capacitance was counted as part of each capacitor, so C_int was drawn at 182 fF.
They are now sized from the kit's model alone, 1.5 fF/um^2 of area and 0.04 fF/um of edge (C_int 11.49 um, C_d 81.6 um and C_f 18.74 um square).

Step at IN when BOOST falls
---------------------------

The first wake-up runs at typical (the wake bench, schematic, signoff run at commit cf37181) read 142 pA at +1 nA and 41 pA at -1 nA against the 20 pA limit.
The boosted loop had settled to about 10 pA when BOOST fell, and the fall then stepped the current at IN by 130 to 190 pA, which the slow loop could not remove by the read.
Cutting the splitter's quiescent current at BOOST's fall moves the splitter's input node by about 0.23 V, and the uncascoded PMOS sources that feed that node (the transconductor's copy and the proportional branch) change their current through their low output resistance (Id/gds is 2 to 6 V in this process).
The NMOS side was already cascoded.

Attempt 1 cascoded those PMOS sources and their partners from a bias made inside the servo.
In a scratch copy at typical it brought the wake error to 72 pA at +1 nA and 10 pA at -1 nA.
Its operating point at 100 pA first seemed to land in a wrong state, which was the tolerance failure described below, and with that mended the change was kept.
The rest of the step comes from the integral branch's own offset through the cascode at C_s (about 33 pA at IN) and from the boosted loop not having settled when BOOST falls.

Attempt 2 rebuilt the servo so that BOOST changes nothing that carries a static current at balance: a proportional pair, a fixed integral pair on C_s, and a second integral pair whose output BOOST steers between C_s and VCM, with R_b in series with C_s.
The step at BOOST's fall dropped to a few pA at tt, and the figures of the sign-off run are in the README.

Operating point of the awake channel at the slow corners
--------------------------------------------------------

The AC, noise, loop, servo and offset benches need ngspice's operating point of the awake channel.
C_s has no DC path, so the servo's integrator gives the loop an unbounded DC gain, and Newton's method, gmin stepping and source stepping all failed.
ngspice then fell back to a transient operating point, which ramps the supplies with PD low and lands in a latched state with CSAOUT on a rail, much as a power-up with PD low would.
A 10 GOhm aid from C_s to VCM (an integrator pole at about 3 Hz) let the operating point converge at tt and ff_hot, but not at ss_cold and ss_hot, where the first full run read railed figures (signoff run at commit cf37181, schematic).
Node sets taken from the end of a wake-up transient did not help either.
The cause of the rest was the tolerance: with reltol = 1e-4 source stepping fails at the slow corners, and with ngspice's default of 1e-3 it completes.
The small-signal benches now run at the default tolerance, and the transient benches, which read the wake-up error at a few hundred microvolts on OUT, keep 1e-4.

Gate current of the CSA's input pair
------------------------------------

The CSA's input pair (250 um by 0.65 um each, 2.2 nm oxide) draws 26 pA out of IN at tt and 68 pA at ff_hot by gate tunnelling, against 5 pA in the input-node budget.
The servo serves it as it serves a pore current, so the servo bench prints it as net_pa beside the standing current, and its shot noise is inside the noise row's figure.
A smaller gate would cut it but would take C_gs below the 0.4 pF that the pair is sized to against the pore, so it is left for the noise and range work at the corners.

Gate current of the CSA's input pair, revisited
-----------------------------------------------

With the filtered tail in place the pair was resized from 250 um by 0.65 um to 350 um by 0.4 um, which runs it deeper in weak inversion: C_gs falls to about 0.19 pF and the gate current out of IN to 15 pA at tt and 32 pA at ff_hot, while the 1/f noise, which follows the gate area, stays.
A pair with less area at the old length was worse (4.02 pA at ss_hot), in the scratch runs on the schematic that chose the size.

Bias noise through the CSA's common source
------------------------------------------

A per-device breakdown of the first cut's noise at ss_hot put about 2.7 pA of the 4.78 pA in the bias chain, the bench's bias leg included.
The tail current's noise moves the pair's common source by its relative size times n U_T, and that couples into IN through C_gs and C_gd of the IN-side device.
The tail's gate is now fed through a weak-inversion pseudo-resistor (16 to 34 MOhm over corners) onto 3 pF, and RST shorts the resistor so that the tail settles in the reset window.
A triode resistor would have needed about 2.7 mm of channel, and a device at V_GS = 0 spanned 56 MOhm to 900 GOhm over corners, so neither was used.
The first pseudo-resistor came out at 10 MOhm rather than 27 MOhm, because its 20 um channel has a threshold 45 mV below that of the 2 um replica that biases it; the replica was widened threefold.

Attenuator pole at balance
--------------------------

With I_q held in boost, the first cut's output stacks (26 series NMOS of 0.3 um and 52 series PMOS of 0.15 um) left the boosted loop 7 to 21 deg of margin at balance in the first scratch runs of the new servo.
At about 10 pA the stacks' internal nodes put a pole near 25 kHz between the mirror gate and IN, under the boosted crossing near 60 kHz; the junction area of those nodes was not the cause, since shrinking it changed nothing.
The stacks are now 8 NMOS of 0.15 um and 4 PMOS of 0.15 um by 0.5 um, whose V_GS = 0 floor is the same, and their diodes were scaled to keep N near 1000.

Ratios of narrow stacks over corners
------------------------------------

I_q came from a stack of six 0.5 um NMOS under the 2 um fingers of the bias diode, and varied from 11 nA at ss_cold to 27 nA at ff_hot; the fixed integral pair's tail, a stack of 0.3 um devices, varied six times over corners, so the normal loop's zero moved from 0.15 to 0.6 of w1.
Both now come from stacks of 2 um units, as wide as the diode's fingers: I_q holds within 16 to 20 nA, and the tail's ratio to the proportional tail within 8 %.

Headroom of the integral copies at ss_cold
------------------------------------------

The copies of the integral pairs were cascoded to remove their systematic offset, first with stacked diodes on both sides.
At ss_cold two stacked diodes of long NMOS at 2 nA need about 0.55 V, so with the hold node 0.1 V under VCM the fixed pair's sink starved, its sink copy carried 12 pA of its 1.7 nA, and the wake error at -1 nA rose to 26 pA.
The PMOS cascodes shared the bias of the copies into the splitter and left the hold node only 0.1 V above VCM.
Each integral branch now has its own low-voltage cascode gates, 0.1 V beyond the cascodes' own V_GS, from a diode at 18 times the cascode's current density.
The transconductor's tails were raised from 2.4 to 3 uA at the same time, because at ss_cold its output range, not the hold node, limited the servo to 3.6 nA.

Power-down operating point at ss_cold
-------------------------------------

With the new servo the transient benches stopped at ss_cold with every node voltage not a number: the operating point of the channel in power-down, where most nodes hang on leakage, did not converge, and its transient fallback failed too.
The transients now ramp the supplies, VCM and the bias reference from zero in their first microsecond with PD held high, so each run starts from the power-down state that the chip reaches itself.
The servo bench read the output stacks' floor in a transient that powered the awake channel down, for the same reason; the pd bench, which starts in power-down, reads it since ("CI's time" below).

C_s parked too slowly
---------------------

Once the runs started from zero, C_s was still 0.33 V under VCM when PD fell at ss_cold, and the boosted loop spent its time charging it.
The park switches held the hold node, so C_s charged through R_b (8 us), and at ss_cold the NMOS park switch has under 0.5 V of drive at VCM.
The switches now hold C_s itself, and the PMOS is 2 um wide; C_s is parked within 2 us of a cold power-up.

Event times read at the start of a run
--------------------------------------

After the power-up ramp the wake bench read RST's and BOOST's fall at t = 0: the sequencer's outputs start unknown, which the bridge drives to mid-rail, and the measures' threshold was an expression of the node vdd, which is zero at t = 0.
The threshold is now half of the final supply, and RST's and BOOST's falls are searched after the release of PD.

Extracted core fifteen times slower
-----------------------------------

Magic extracts each finger as a transistor of its own, so the drawn core held 1874 transistors against the schematic's 230, and one wake run took 9 minutes instead of 35 s.
``python3 -m lizard_ohm.extraction`` merges the fingers that share their nets, model and length into one transistor with ng fingers, keeps every capacitor and resistor, and names each transistor as in the schematic where its nets match exactly one, so device probes read the same device in both views.
The merged netlist takes 18 s for the same run, and signoff matches it against the schematic before it simulates it.

Operating points of the extracted core
--------------------------------------

On the extracted core the operating points at ss_cold landed railed (CSAOUT at 44 mV, IN 0.13 V above VCM) or did not converge, and Sparse took 5 minutes for one.
The benches now use KLU (except .noise, which KLU breaks), a gmin of 0.1 pS, and a second noiseless 10 GOhm aid across C_int, so that neither integrator lacks a DC path.
The servo bench's range sweeps end at 4.2 nA, because past the edge of the range the drawn core's points stop converging at ss_cold.

Servo loop's operating point at the ends of the current range
-------------------------------------------------------------

In the sign-off run at commit 280d71b the servo loop bench gave no margin in 4 of its 32 conditions: at ss_cold with +-3 nA and BOOST low, at ss_cold with +3 nA and BOOST high, and at ff_hot with -3 nA and BOOST low.
Each time the drawn core's operating point failed gmin and source stepping and came from ngspice's transient fallback, which the post refuses because it lands railed (read in one such run, the loop crossed at 75 Hz).
KLU, a gmin of 0.1 pS, aids on C_s and C_int, a staircase of operating points and node sets had been tried before.
These were tried next on the failing decks, one run each: a finer dynamic gmin step (gminfactor = 3), more iterations and steps (itl1, gminsteps and srcsteps of 200 to 1000), the sparse solver in place of KLU (its source stepping had not ended after 20 minutes), a DC sweep of the pore current up to the condition ahead of the AC (ngspice starts the AC's operating point afresh), and a shunt from every node to ground (rshunt) of 0.1, 0.33, 1 and 10 pS.
Only the shunts helped, and none at every condition: 1 pS solved every +-3 nA case at every corner, but made the operating points at 0 and 100 pA at ff_hot with BOOST low fail, and 0.1 and 0.33 pS left others failing.
At ss_cold and +3 nA, 10 pS read 9 deg less than 1 pS; at ss_cold and 100 pA, where the point converges without a shunt, 1 pS moved the margin by 0.35 deg with BOOST low and 0.01 deg with BOOST high.
The loop bench now adds the 1 pS shunt only at the ends of the range (more than 1 nA either way), where every case then converged.
An .option inside .if is applied whatever the condition in ngspice 45, so the shunt is an expression of the pore current.
The CSA's loop bench met the same at the sf crossing with RST high, and adds the same shunt whenever RST is high; with RST low it is left out, because there it broke the operating point at ff_hot.
The servo bench's operating point at the fs crossing failed with and without the shunt, until the bench dropped KLU (below).

Power-down current of the routed sequencer
------------------------------------------

With the routed sequencer on the kit's standard-cell transistors in the pd bench, the stock clock tree and port buffers took the supply current in power-down at ff_hot to 504 nA, over the 500 nA row.
Every cell on CLK toggles at 1 MHz in power-down, and every other cell leaks.
The flow now builds a tree only on the gated clock, of the smallest buffer and with no delay buffers or dummy loads, puts one small buffer on CLK and no buffers on the ports, and fills without decap cells, which brought the figure to 432 nA.
The logic alone still draws 325 nA at ff_hot, three times the plan's 100 nA share: with the clock stopped the 11 flip-flops leak about 127 nA and the rest of the cells about 90 nA, and the 2 ns edges of the bench's clock add about 100 nA of crowbar current in the input cells.
The row holds with 68 nA to spare, and a smaller counter or a cut supply for the logic would be the next step if the channel's own current grows.

A planted fault that stopped the operating point
-------------------------------------------------

The first planted circuit fault for the bandwidth row was the CSA's bias branch copied at one unit of the servo's, which cut the CSA's current tenfold and its bandwidth to 0.78 MHz at tt.
At ss_cold the faulty channel's operating point fell back to ngspice's transient, the ac bench gave no value, and signoff rightly counted that as no catch.
Half the current (five units) read 1.22 MHz at ss_hot, still within the row, and failed the operating point at ff_hot.
The fault for that row is now C_f ten times too large, a slip that changes no DC path, so every corner's operating point is the clean channel's.

Model output lost in AC
-----------------------

The model's first output line, ``V(OUT) <+ V(STAGE)``, compiled in OpenVAF into a model that lost the whole signal in AC, depending on which noise terms stood around it.
The output is now written against VCM, ``V(OUT) <+ V(STAGE, VCM) + V(VCM)``, and the model's tests check its AC at nominal parameters, so the failure would show if it came back.

Power grid of the sequencer's small die
---------------------------------------

With a die sized to the sequencer's 38 cells, the flow's stock power grid stopped with PDN-0185, because its TopMetal stripes need a core of about 80 um a side.
The die was then fixed at 120 um by 120 um, at a low placement density; it is now a strip of 36 um by 60 um with a power grid of its own (below).

Layout
------

The script's first cuts met these design rules: via and contact cuts snapped edge by edge came out 0.195 um and 0.165 um wide (V1.a, CntB), so cuts are snapped by their centre; short pads, straps and gate bars broke the minimum areas of Metal1 to Metal3; 0.15 um devices leave too little Metal1 for a via's end cap; PMOS rows more than 20 um from an N-well tie broke LU.a; and rhigh segments of unequal length under one SalBlock broke Sal.e and Rhi.d.
A spine placed outside the span of its pieces stretched one gate bar into another's, so spines now prefer a slot inside that span.

A supply step through a series source
-------------------------------------

The first supply-step deck put a 10 mV PWL source in series between the bench's supply and the channel's VDD pin.
ngspice stopped at 0.5 us, during the power-up ramp, with 'timestep too small' on OUT.
The channel's pin now has a PWL source of its own to ground, ramped up with the others and then stepped, and the run completes.

A sweep parameter that signoff did not see
------------------------------------------

The first wake bench with a phase parameter computed PD's release as ``{9.5u + pd_phase * 1u}``, and ``signoff sim --at pd_phase=...`` refused it as a parameter that the deck never uses.
signoff looks for the parameter at the start of a brace expression, so the release is now written ``{pd_phase * 1u + 9.5u}``.

The cost of READY's own count
-----------------------------

READY one cycle after BOOST's fall, as a count of its own, turned the one comparison at 48 into two at 46 and 47.
The routed sequencer grew from 38 to 44 cells, and the power-down current at ff_hot from 431.8 to 446.1 nA (logic 325.5 to 339.7 nA, pd bench on the extracted core with the logic as cells, on the sequencer's branch before it was merged).
A register that delays BOOST's complement by one cycle would save about 9 nA, but READY would then lose the count that the sequencer's testbench checks, so the count stays and the row holds with 54 nA to spare.

Boosted loop overdamped at the cold corner
------------------------------------------

With PD released at the latest phase the wake bench read 13.4 pA at ss_cold and -1 nA (extracted core, commit f125eed), over the 10 pA that the revised wake-up rule allows.
R_b was all rhigh, which spread from 1.69 MOhm at ss_cold to 0.86 MOhm at ff_hot, so the boosted zero 1/(R_b C_s) fell to 0.19 of K w1 at ss_cold.
The boosted loop was overdamped there, and its slow root (about 1.1e5 1/s) set the wake-up, while K w1 itself (about 4e5 rad/s) already met the plan's figure.
Cutting the rhigh alone fixed ss_cold (2.1 pA on the schematic) but took ff_hot's margin with BOOST high to 49.2 deg.
R_b is now part rhigh and part rppd, which narrows its spread to about 1.7:1.

Fixed integral branch starting from the rails
---------------------------------------------

The fixed integral pair's loads sit at VDD and its flip diode near 0 V in power-down, and at 2 nA a side they took about 40 us to come up at ss_cold.
Until the flip diode was up, the branch's source copy alone fed C_s, a drifting offset of up to 2 nA on the boosted loop, which showed as a bump of up to 6 pA at IN between 40 and 48 us.
While RST is high, three small switches now hold each of the branch's nodes at its twin in the steered pair.

Steering the fixed share to a dump in boost
-------------------------------------------

Steering the fixed integral share to a dump node during boost, the first answer to the start-up above, worked on the schematic (0.4 and 2.4 pA at ss_cold).
On the extracted core its output node, about 26 fF with coupling to the late copies of BOOST, kicked C_s when it joined at BOOST's fall (about 10 pA at ff_hot, +1 nA), and every dump variant left one to three of the 32 loop_servo conditions without an operating point.
It was dropped for the start-up switches.

A start-up wire beside the late copy of BOOST
---------------------------------------------

In the first drawing of the start-up switches, their gate wire ran beside boost_late_b and picked up 1.26 fF, which stepped the fixed branch's source copy by 14 % at BOOST's fall and read 9.6 pA at ff_hot.
The logic columns of the servo are now ordered so that the two wires are not neighbours.

Output stacks traded for margin
-------------------------------

A 4-device sink stack gave 4.6 deg more margin at balance with BOOST high but 55.3 pA of standing current at ff_hot, and 4 devices of 0.26 um gave 115 pA at tt and a 234 pA floor at ff_hot.
A capacitor across the transconductor's degeneration for a lead zero would have needed about 12 pF.
Both were dropped, and the stacks stay 8 NMOS of 0.15 um and 4 PMOS of 0.15 um by 0.5 um.

Wake-up with a weak output stack
--------------------------------

Over 20 mismatch samples at tt (wake bench, extracted core, commit ca8df18) every wake-up read 6.6 pA or less except one, sample 1 at +1 nA, which read 40.2 pA, and that sample is among the 8 of the wakeup_mismatch row.
In that draw the sink stack is about 3.7 times weak (its gate sits 42 mV high at 1 nA, and the servo bench's sink range of that draw is 1.68 nA).
With the attenuator's gain that low the boosted loop rings with about 7e4 1/s of decay instead of 2e5, and most of the error at the read is the step at BOOST's fall, which follows CSAOUT's remaining error rather than the residual current.
A series gate offset on one stack in scratch copies of the extracted decks gave, at tt, 9.4 pA at 2.5 times weak, 6.6 pA at 3 times and 24.8 pA at 3.7 times on the sink side (5.6, 3.5 and 21.0 pA on the source side); the figure moves with the phase of the ring at the fall, not steadily with the weakness.
The servo before the cold-corner change was as sensitive (a residual of 27 pA with the sink made 2.5 times weak on purpose); its own draws held no stack that weak.
Three attempts were made and recorded, each at tt on the weak-stack cases:

1. RST one cycle instead of three, for 2 us more of boost: the residuals stayed at 25 to 64 pA and the worst error only moved (14.9 pA at 3 times weak).
2. R_b 1.3 and 1.5 times larger: the residuals fell three to ten times, but the step grew, so the error at 3.7 times stayed at 24 to 33 pA, the nominal error rose to 10 pA, and pm_servo at ss_cold with BOOST high fell to 49.5 deg. Raising the integral gain as well cost the margin at ss_cold and tt.
3. A six-device sink stack, to raise the stack's pole at balance (84 to 110 kHz at ss_cold) and spend it on gain: the best variant read about 22 pA at 3.7 times weak, with the nominal error five times larger and the floor at ff_hot up from 16.9 to 22.9 pA.

None was kept, and wakeup_mismatch was left open with its best figure.
The directions not tried are a shift that is bumpless away from balance (R_b shorted while the steered share still feeds C_s, and the dump after it), a transconductor from C_s whose gain rises with the hold node's swing, where the margin at 1 nA is 68 to 70 deg, and stacks with enough area that such a draw becomes improbable, paid for in pole and floor.

The CSA's new devices changed the mismatch draws of the whole netlist, and in the sign-off runs since (commits c8fb84b and 86ba89c) no draw is that weak: wakeup_mismatch reads 3.83 and 5.18 pA, and 8.29 pA at commit 6ed43cb with the bias extracted, so the row is off the pending list.
The sensitivity itself is not mended; it is kept as case OWN-1 of the design review.

VDD into IN through the input pair's cascodes
---------------------------------------------

The first psr run (extracted core, tt, commit 177bd9f) read 72 nA/V from the channel's VDD pin at 100 kHz, and a 10 mV step on that pin put 1.15 nA into IN.
The gates of XMCA and XMCB were on VDD, so the IN-side device's drain followed VDD and its gate-drain capacitance, about 110 fF, charged IN; CSAOUT followed VDD at about -5 dB while IN barely moved.
Referring the fold node to VSS instead would have left the path and taken XM3's headroom at 1.14 V.
The cascodes are now two stacked NMOS a side, the lower gate from a level over the pair's tail and the upper gate from VDD through a pseudo-resistor onto 3 pF, both filtered, so that neither gate follows VDD at the signal's frequencies.

Parts that still carried VDD to IN
----------------------------------

With the cascodes mended, smaller paths showed in the psr bench's probes.
The reset switch's inner PMOS held its gate and its well at VDD, both against IN, while the switch was open; the inner device is now an NMOS on RST (0.15 um by 0.5 um, about 0.2 fC into IN when it opens).
The power-down cuts of the CSA's mirrors sat on their source side, where the cut's on-resistance, which follows PDB and so VDD, moved the mirrored currents; each cut now sits on its mirror's drain side.
XCL, the lower level's plate, first returned to VSS, so the level followed VSS and not VCM; it now returns to INP.
The differentiator's output cut XS6 was widened threefold and its first stage's node N0 given a plate to match the one on N1, so that its own rejection does not spoil the channel's.

The lower level's current without a return
------------------------------------------

The diode that sets the lower cascode level takes its current from VDD and passes it into the pair's tail.
Without a sink of its own for that current, the channel's operating point often failed at the slow corners; XMGT now returns it, 0.4 um by 2 um on the NMOS cascode bias.

KLU and the cold corner's operating point
-----------------------------------------

The first sign-off run with the new CSA (commit c8fb84b) gave no value at ss_cold for the ac, psr and model benches and for one of the servo loop's 32 conditions (BOOST low, no pore current): each operating point failed gmin and source stepping under KLU and came from ngspice's transient fallback, which the posts refuse.
With no bandwidth or transimpedance at ss_cold, signoff also could not judge the two planted faults on those rows.
In scratch copies of those decks, ngspice's own solver (Sparse) found every operating point by gmin stepping, at three to four times the run time (13 to 43 s a run), and so did a 1 pS shunt on every node; the shunt was not kept, since it changes the circuit.
The ac, psr, servo loop and servo benches and the model's AC now run without KLU, and the servo bench's operating point at the fs crossing, which had failed with and without the shunt, converged too (17.7 pA standing, 4.2 nA range, scratch run at commit 86ba89c).

An N-well tie too far from the CSA's bias rows
----------------------------------------------

The level generators and pseudo-resistors added two PMOS rows at the top of csa_ota, and CI's DRC of csa_core (commit f180903) found the lower edge of the bias row more than the 20 um of LU.a from the nearest N-well tie.
csa_ota now has a tap row between the output cascodes and the bias row; the core grew from 33,433 to 33,857 um^2, and csa_core passes DRC and LVS.

A time point written four times
-------------------------------

In ``make crossings`` at commit 86ba89c the wake bench at ss_bcs_passives and -1 nA gave no figure: ngspice had written the point at 47.002 us, a clock edge, four times with the same values, and the post refuses a time axis that does not rise strictly.
A row equal to the one before it in every column carries nothing, so the table reader now drops it; a repeated time with other values is still refused.


Drawing the bias
----------------

The first drawing of the bias found no track for PDIN in the switch row: the power-down buffers' NMOS and PMOS gate bars did not overlap, so PDIN's spine fell between them and its bar's extension hit the others. The buffers now sit in aligned columns after the PDB switches.
With one channel over two rows of self-cascode halves, eight nets had seven tracks; each row of upper halves now has a channel of its own.
Two rows that shared one gate bar drew their contact rows over each other where the bars differed in length, which broke CntB.a1, CntB.b, CntB.b2 and Cnt.b and shorted nets in LVS; each row keeps its own gate bar.

Drawing the differentiator
--------------------------

C_d could not be one MIM: the kit allows at most 5625 um^2 a plate (MIM.g), so it is two plates of 81.6 um by 40.8 um in parallel, whose extra edge adds 6.5 fF (0.07 %).
The first LVS read two of the OTA's resistors at the wrong size, because one salicide-block box over resistors of mixed lengths covered the shorter ones' contact heads; each length group now has its own boxes.
PD's and PDB's gate bars overlapped once stretched to their spines, which left no track for PD; their spines now leave at opposite edges with their devices at the row ends.
The node between the nulling resistor and the Miller capacitor had only one piece in the block and so no spine; a net listed among a block's exits now always gets one, which leaves the core's drawing unchanged.

The sequencer cut for power-down
--------------------------------

With the clock stopped, the sequencer's 11 flip-flops and 33 other cells leaked about 220 nA at ff_hot, and the 2 ns edges of CLK drew about 100 nA more in the cells on it, so the logic took 340 nA of the channel's 456 nA.
It is now seven flip-flops and twelve gates behind one OR gate on CLK, 97 nA of 213 nA at ff_hot (``doc/power_down.rst``).
On the way, synthesis stopped at elaboration on an instance named ``cell``, a SystemVerilog keyword.
The testbench then read every output unknown, because the flip-flops reset on PD's rising edge and PD was high from time zero; it now raises PD from unknown at time zero, as the pin does with the supply.
CTS put six buffers and a dummy load on clock nets of five and three sinks (about 20 nA), which are now removed after CTS, and synthesis chose or2_2 and, for area, cells of size 4, so every size above the smallest is on the don't-use list.
The per-cell power-down run (``make pd-cells``) took minutes a microsecond under KLU with a meter in every cell's supply, and uses Sparse.

A slow power-down transient on the drawn differentiator
-------------------------------------------------------

With the drawn differentiator in the channel, the pd bench took over 20 minutes a corner, at about 20 times the schematic's Newton iterations, and the channel went back to the leaf's schematic.
It was first blamed on 18 floating nets in the leaf's extraction, but those are the rppd bodies, which the kit's Magic rules give capacitance and which no device holds, so signoff ties each down with a large resistor (csa_core's extraction has 112 of them).
Removing them changed nothing over 3 us of the earlier sequencer (43,284 against 45,158 iterations), while the same netlist without KLU, or without the leaf's wiring capacitors, needed about 2,200; no single capacitor was to blame.
With the sequencer cut for power-down (commit a7fd521) the same bench under KLU with the drawn leaf ran in 74 s at tt in a scratch run (14.04 nA).
The channel went over to the leaf at commit 70255dd; in the sign-off run of that configuration (before the commit, with the wires still estimated) pd took 41 to 82 s a corner, 212.47 nA at worst at ff_hot.

The extracted differentiator in the channel's benches
-----------------------------------------------------

That first sign-off run with the drawn differentiator met every row that gave a figure but gave none for two.
The loop_diff bench's operating point at ss_cold came from ngspice's transient fallback under KLU, as the drawn core's had in the ac bench; loop_diff now runs under Sparse, 92.9 deg at ss_cold in a scratch run.
The model bench stopped at every corner on an empty target: it fits the model's differentiator noise to the transistors' noise of the devices whose path holds xdiff, and the leaf's extraction names its devices by the leaf alone (x0, x9), so nothing held xdiff and R_f's noise went to the rest.
The noise breakdown then took the leaf's unnamed devices as the OTA's and its rppd segments (the kit's r1 inside each) as R_f's, and the model bench met its row at tt, 0.76 % (scratch run); but that put the OTA's own degeneration and nulling resistors under R_f.
The leaves' extractions are now merged as the core's is, so the OTA's transistors and resistors carry their schematic names and only R_f's serpentine segments, the dummy ends and the OTA's dummy transistors fall to those rules.
That first run also took 142 CPU-minutes for the channel alone (37 minutes on four jobs beside the macro's runs), too much for CI beside the macro: signoff's own extraction of the leaves has one device a finger (98 transistors in the differentiator for 15 in its schematic, 110 in the bias for 26).
With the leaves merged, the pd bench under KLU had not ended after ten minutes at any corner, as in the note above; under Sparse it ends in 85 s at tt (13.83 nA) and gives 212.28 nA at ff_hot (scratch run), and the pd bench now runs without KLU.

The macro's step bench stops at a clock edge
--------------------------------------------

In the macro's first sign-off run the step bench stopped at ss_cold with 'timestep too small' 49.5 us into the run, at a clock edge, and gave no figure.
The sequencer switches there as the kit's cells, on transistors, where every channel bench co-simulates it or holds it still.
The node that ngspice named was each time the first node of the deck, VCM in the macro's bench and PD in a deck of the sequencer's cells alone, so the whole matrix failed to converge and no one node was to blame.
The cells alone stopped the same way at ss_cold under trap integration, with or without KLU, at reltol 1e-3 and with a looser abstol, and passed under gear; the whole macro under trap passed at ss_cold but stopped at ss_hot and ff_hot with the 5 ns step limit and at tt and ff_hot without it, and under gear it stopped at ss_cold only (at 9.5 us without the step limit).
Under gear with the truncation-error factor trtol at 1 in place of 7 the macro's step passed at ss_cold (10.92 to 11.10 MOhm over the four steps, scratch run), as did a 10 TOhm shunt on every node, which was not kept since it changes the circuit; the bench now sets trtol = 1.


Clock edges on OUT of the whole macro
-------------------------------------

The wake-up on the whole extracted macro, with the sequencer on its cells and CLK running through the read, read 20.9 pA at tt with +1 nA against the 20 pA of the wakeup row (macro_wake bench, CLK from sg13g2_buf_1 through 1 kOhm, scratch run on the extracted macro of commit 6e017d0), and 25.4 pA from READY's rise; OUT just before each clock edge was within 0.62 pA, so the excess was a spike at each edge.
Two paths carried it.
The sequencer's pins faced the differentiator, and CLK's riser ran 1.4 um from its edge: the extraction held 0.19 fF from CLK to CSAOUT (C_d's bottom plate) and 0.026 fF to INN, and each edge's charge reached OUT through C_d and C_f.
With the sequencer mirrored, so that its pins face away, those couplings left the extraction, but the bench still read 14.0 pA (scratch run on a drawing that was not committed): the sequencer couples each clock edge into its own PD input (3.6 fF, inside its routed strip), and the PD pin's track ran beside OUT's to the right edge (12.8 fF).
The spike on OUT peaked at the edge itself.
READY and CLK now leave the mirrored sequencer at their pins' height straight to the macro's right edge on Metal3 and take no track of the channel, and PD's track lies by the core with the other logic lines while OUT's is the top one, where nothing runs beside it to the edge (OUT to PD 0.06 fF); the bench then read 1.28 pA at tt, 0.53 pA of it before the edges (CI's run at commit 229776d).
The channel's own benches had not seen it: the wire list sent every coupling to CLK to VSS, and the wake bench co-simulates the sequencer, so CLK reached no analog node; the macro's step bench fitted lines over microseconds.
The wire list now keeps every coupling of CLK to a channel net, however small, and CLK is a port of the channel.

The macro's wake bench stops at a clock edge
--------------------------------------------

The macro's wake bench takes about nine times as long as the channel's for each microsecond, so a 50 ns step limit was tried first, as in the channel's transient benches: it took a quarter to a third fewer time points at tt, but the run stopped with 'timestep too small' at the start of a clock edge at ss_cold, and with a truncation-error factor of 3 at tt and ss_hot as well; a factor of 7 and trap integration stopped sooner, 20 ns stopped at ss_cold, breakpoints 20 ns ahead of each clock edge stopped too, and breakpoints 5 ns ahead passed at ss_cold but cost as much as the 10 ns limit.
The sequencer's cells alone stopped the same way at ss_cold even under 10 ns, and passed with a shunt of 1 fS or more from every node to ground (not with 0.1 fS): their stacks leave inner nodes with next to no conductance of their own.
On the whole macro at 50 ns and trtol = 1 a 1 fS shunt passed at ss_cold with -1 nA but not at ss_hot, nor at ss_cold with +1 nA, and with the shunt and a gmin of 0.1 pS in the transient as well as in the operating point the run stopped at ss_cold with +1 nA at 10 ns too.
The bench kept the macro's step recipe (gear, trtol = 1, a 10 ns step limit, the default gmin in the transient), under which every corner and both leakages ran to the end (CI's run at commit 229776d), and took the operating point first, under the operating-point benches' gmin.
A sweep of the leakage at tt outside CI then stopped at 0 and +0.3 nA: at clock edges 28.5 and 35 us into the run, and once in the transient's own starting point, which the operating point's options (noopiter) still governed.
With 1 fS from every node to ground (0.65 fA at IN) and the operating point after the transient, -0.3, 0 and +0.3 nA all ran to the end and read 1.19, 1.32 and 1.15 pA (scratch runs at tt), but that recipe stopped at ss_hot with +1 nA, 46 us into the run, where CI's had passed.
No recipe tried has run every case, so the bench keeps the one under which CI's rows ran, and the sweep's stops are open in ``signoff/pending``; the stops come at clock edges, 0.5 to 0.8 ns into the source's edge, which suggests the kit cells' stiff nodes (the PD pin sees each clock edge through 3.6 fF behind 1 kOhm), but this was not shown.
Where both gmins ran, at ss_cold with a shunt, the wake-up error read the same to 0.001 pA.
On the drawings with the servo's stack capacitors that recipe stopped again, at node vcm at clock edges: in CI's run at commit fceed6e at ss_hot with +1 nA and ff_hot with -1 nA, and on the later drawings at ff_hot with -1 nA in the operating point itself and at ss_cold with +1 nA.
Scratch runs of the whole bench or of its stopping cases, each on one drawing: with 1 fS from every node, under KLU, three of eight stopped (tt and ss_hot with +1 nA in the transient, ss_cold with +1 nA in the operating point), and with 10 fS under KLU so did ff_hot with -1 nA; a 5 ns step limit, Sparse in place of KLU, and more Newton iterations for each time point (itl4 = 50) each still stopped at one case or another; Sparse with 1 fS stopped at ss_cold with +1 nA in the operating point, with 1 fS in the transient alone at tt with -1 nA, and with the direct Newton attempt allowed at tt and ss_cold with -1 nA.
Sparse with 10 fS from every node (6.5 fA at IN) stopped at three cases; with KLU and gear of order 1 (backward Euler) ff_hot with -1 nA stopped in the operating point.
Gear of order 1 under Sparse, with no shunt, ran 15 minutes of all eight cases without a stop in a scratch run, and the bench used it at commit 9d1a29a; in CI's run at commit b2009da it stopped at ss_cold with +1 nA, 26.5 us into the run, after about 20 minutes, with no case finished, several times slower than gear of order 2.
The bench went back to gear of order 2 under KLU (commit 2bebf51), which is within CI's time, and in CI's run at commit c731fa0 it stopped again at ss_cold with +1 nA, at 46.50079 us, and gave no figure in one case with -1 nA (CI's summary did not name it; under KLU the operating point alone at ff_hot with -1 nA fails, below).

A scratch rerun of the ss_cold case on the same drawing stopped at the same time point: 0.79 ns into a rising edge of the clock source, where after the edge's breakpoint ngspice's step had grown from 0.04 to 0.28 ns as the kit buffer's input stage began to switch, and every shorter step after it failed too, down to 1e-19 s.
The buffer had not yet switched and the last point written held no node out of bounds (all 2896 nodes read), and the same case ran to the end, with the same figures, when only the order of the netlist's device lines changed (sorted, or sorted backwards), under ngspice's own solver (Sparse) in place of KLU, and with a 9.9 ns step limit in place of 10 ns: ready_error_pa read 1.4319 to 1.4347 pA and the four steps 10.9468 to 10.961 MOhm in all four.
So the stops are accidents of the step sequence and the solver's pivots, met where one long step meets a switching cell.
ngspice's source (a public copy, read for this; not checked against version 45) starts each retry after a failed time point from the last Newton iterate rather than the last point accepted, and its OSDI devices are evaluated at that iterate, which would explain why no shorter step recovered; this was not shown on this run.
Under KLU the awake operating point at ff_hot with -1 nA failed every fallback (gmin stepping, source stepping, the transient fallback) with 'singular matrix' warnings at inner nodes of the servo, and converged when only the order of the lines changed, and under Sparse at all eight cases.

The bench now runs under Sparse, and its clock source is the same 2 ns pulse written as twenty steps of VDD/20 in series, each with 0.1 ns edges and 0.1 ns after the one before, so that each step's corners are breakpoints and no time step within an edge passes 0.1 ns.
On the drawing of commit c731fa0 (scratch runs with the deck of commit 4e0e0ca, extracted macro) all eight of the rows' cases ran to the end, and so did seven of the eight with the 2 ns source in place of the buffer (make macro-wake) and the leakage sweep at tt at -0.3, 0 and +0.3 nA, which had stopped at 0 and +0.3 nA before; the eighth, the 2 ns source at ss_cold with +1 nA, lost its awake operating point to the transient fallback (OUT at 2.6 mV), which the post refuses.
The operating point alone, under the bench's options, converged in 47 of 48 variants (four corners, both leakages, both clock sources, three orders of the lines); pivrel = 0.1 failed 2, a gmin of 1 pS failed 8, and with the direct Newton attempt allowed 1 failed. That stop is open in ``signoff/pending``.
The eight cases took about 64 CPU-minutes with eight at once, against about 50 under KLU with one 2 ns source.
At a clock edge the macro's time points also lay closer than the nine figures that wrdata prints, so that one time was written three times with different values, which the post refuses; the bench writes fifteen figures.

The awake operating point beside a co-simulated sequencer
---------------------------------------------------------

The macro's bench reads OUT against the awake channel's operating point, and the channel's wake bench was to do the same.
Under d_cosim the sequencer takes part in one analysis only: with an operating point ahead of the transient it stayed idle through the transient, and one after the transient warned of mismatched port counts, which signoff counts as an error.
INN's mean over the read window was tried in its place and was not kept: in the macro's runs it lay 0.13 to 0.17 pA from the operating point at tt and ss_cold but 2.7 pA at ff_hot (the cause was not traced), so it is not the same figure.
So the channel's wake bench still reads OUT against INN as it moves, and the macro's bench, whose sequencer is on transistors, reads both and prints both.

The servo loop's margin near balance with BOOST high
----------------------------------------------------

pm_servo samples the DC pore current at 0, 100 pA and +-3 nA, either side of the band where the pore current about cancels IN's own leakage and both output stacks carry only their standing current.
In that band the boosted loop read under 50 deg on the extracted core: 49.32 deg at ss_cold with 10 pA, 49.51 at tt with 25 pA, 49.38 and 49.52 at ff_hot with 50 and 75 pA (the row pm_servo_balance, ``signoff sim`` of loop_servo at commit 5980775), and at the crossings 47.61 deg at ff_cold with 50 pA, 48.55 at ff_hot_low and 39.65 at ss_bcs_passives with 10 pA, where loop_servo had not been run before (40.43 deg there with no pore current, pm_servo's own condition).
The crossing hardly moves across the band while the margin does, so the cause is a pole that depends on current.
AC probes of the stacks' currents (scratch runs at ff_hot with 50 pA, schematic) showed the sink stack's current lagging its gate by 20 deg at 80 kHz and 46 deg at 200 kHz, against 2 and 5 deg at 1 nA, and the source stack's by 7 and 18 deg.
In weak inversion every unit of a stack scales its current alike, so the inner nodes need not move as the gate does; but at about 36 pA an upper inner node is held by about 1 nS, and the units' gate overlaps (about 0.1 fF each side) pull it after the gate, which takes drive from the unit above it.

Tried at ff_hot with 50 pA on the schematic (scratch runs, 50.76 deg before):

- the inner nodes' junctions of the sink stack cut to almost nothing: 50.64 deg (as with the first cut's stacks, above, "Attenuator pole at balance");
- the sink stack of 6 units with its diode scaled to keep N: 53.58 deg, but 41.2 pA of standing current at ff_hot against 36.4; of 4 units: 57.2 deg and 51.8 pA, over the row's 50; of 4 units of 0.26 um: 65.3 deg and 240 pA, the 0.26 um devices' floor (as above, "Output stacks traded for margin");
- I_q 1.36 times: 54.1 deg, with the standing current scaled alike; R_b 21 to 35 % larger: 2.7 deg more at ff_hot and none at ff, 1.26 V, 0 C, where the crossing rose; the source mirror's L halved: 0.4 deg more;
- ideal capacitors from the inner nodes to the stack's rail: 0.5 fF on each of the sink stack's: 52.1 deg; 2 fF on every inner node of both stacks: 57.0 deg; 5 fF: 59.8 deg, and as much on the upper four and two nodes alone.

The servo now has MOS capacitors (2 um by 1 um, four fingers, 2.8 to 4.4 fF in depletion) from the two upper inner nodes of the sink stack to VSS and from the upper one of the source stack to VDD: 59.7 deg on the schematic at ff_hot with 50 pA, within 0.7 deg of capacitors on every inner node.
The stacks left their mirrors' rows for rows of their own, each with a row of its capacitors beside it.
The first drawing put the capacitors ahead of the stack in one row, so that IN's track ran under them and across control's spine; IN's coupling to control, sink_mirror and source_mirror rose from 0.07 to 0.17 fF, a path from the attenuator's gates straight into IN that cost 2.5 deg at ss_bcs_passives (50.3 deg there, scratch run with those couplings removed from the extraction: 52.8 deg).
With IN's strip at the row's left end, by IN's own spine, those couplings are 0.08 fF (commit f7b3c16).
On that drawing pm_servo_balance reads 56.82 deg at worst (ff_hot, 75 pA) and pm_servo 57.09 deg (ff_hot, 100 pA, BOOST high); at the crossings the least is 52.09 deg at ss_bcs_passives and 55.73 deg at ff_hot_low (``doc/crossings.rst``).
The extraction still costs about 3.5 deg at ss_bcs_passives against the schematic's 55.6 deg: about 2 deg from the wires of IN, the attenuator's gates and the inner nodes (scratch runs with those wires removed from the extraction); the rest was not traced.
On the schematic the wake-up read 0.31 to 4.45 pA at the four corners with the capacitors and 0.30 to 4.12 pA without (scratch runs of the wake bench, +-1 nA).

The new nets and rows moved most of the servo's spines, and with them the logic rows' tracks: boost_b's track ran beside hold's and integ's, boost_late's beside extra's.
In CI's run at commit fceed6e wakeup read 5.01 pA (3.23 before), wakeup_mismatch 12.05 pA (5.94 before) and ready_valid 6.08 pA, with BOOST's fall stepping IN by -6 to -19 pA, against -2.9 pA at tt and -1 nA on the drawing before (scratch run at commit 5980775).
Scratch runs at tt and -1 nA on copies of that extraction: with every coupling of the six switching lines to other nets removed, the step read -1.9 pA and the error 0.23 pA; with those to hold, integ, C_s's plate and R_b's middle alone removed, the error read 0.23 pA and the step -8.9 pA; the couplings to the other nets were as before, which suggests that on the drawing before, the couplings of boost_b and boost_late_b to extra (1.89 and 1.71 fF) offset part of the step; this was not shown.
The servo's router now keeps an empty track between a track of a quiet net, C_s's plate, R_b's middle or VCM and a track of a switching line where they run side by side (commit 9d1a29a): boost_b to hold 0.11 fF and to integ 0.83 fF (0.14 and 0.97 before the capacitors), the switching lines to extra 2.7 fF in all and to VCM 2.5 fF.
On the drawing with that rule for the quiet nets and C_s's plate alone the wake bench read 3.996 pA at worst (ss_cold, -1 nA) and 7.94 pA under mismatch (scratch runs of the wake bench); with VCM added it reads 1.02 pA at tt and 1.26 pA at ss_cold, both with -1 nA (scratch runs), and CI's figures are in the README. Two empty tracks in place of one gained 0.15 pA at tt for 2.4 um more height and were not kept.
On the last drawing pm_servo_balance reads 56.99 deg at worst (ff_hot, 75 pA) and pm_servo 57.26 deg (ff_hot, 100 pA, BOOST high), and at the crossings the least is 52.25 deg at ss_bcs_passives (scratch runs of loop_servo); csa_core is 206.5 um by 171.3 um and passes its DRC, LVS and pex (``signoff run signoff/csa_core.toml``).

Two drawings at once remove each other's PCell module
-----------------------------------------------------

In CI's run at commit 074af66 the planted fault feedback_capacitor_decade gave no catch: its build stopped in ``layout/csa_core.py`` with 'No such file or directory: /tmp/bondpad_code_pre.py' while importing the kit's PCell library.
signoff builds the faults side by side, and both feedback faults redraw the leaves; the kit's library writes a preprocessed module under a fixed name in the temporary folder and removes it once imported, so the second import removed a file that the first was about to remove.
The script now imports the library with a temporary folder of its own and removes it after (eight imports at once passed, but so did eight without the change: the window is narrow and the test does not show the race).

CI's time
---------

On the machine of this sign-off, CI's run at commit 074af66, the same code as the run of 1189 s and 138.3 CPU-minutes at commit 80ec830 on an earlier machine, took 2234 s of wall time and 263.3 CPU-minutes, over both of CI's bounds (30 minutes and 150 CPU-minutes).
Scratch runs gave the reasons: the macro's step took 759 s at tt (one of its four runs), a wake run 114 s at tt (one of 24), and a servo run 140 s at tt sample 3 (one of 24), of which 29 s went to the operating point and 37 s to a transient that read only the output stacks' floor.
What was changed, each against the bench's figures as they were:

- The transient benches (wake, step, active, pd) ran under the 10 ns step limit that a bare ``tran 10n`` sets; under 50 ns the wake bench took 71 s in place of 114 s at tt and its error read the same to 0.002 pA at tt, ss_cold and ff_hot and at the worst mismatch sample; the step bench took 167 s in place of 314 s, the pd bench 81 s in place of 131 s (212.24 against 212.28 nA at ff_hot), and active power read the same. 100 ns saved nothing more: the clock's edges then set the step.
- The step sizes of the step and wake benches came from line fits on the simulator's own points, which crowd at clock edges, so that the size moved with the step limit (BOOST's step at tt from -3.38 to -5.70 pA); each fit is now made on an even grid interpolated from those points, and the sizes under 10 and 50 ns then agree to 0.0002 MOhm (0.2 pA for BOOST's step), with a test in ``tests/test_measure.py``.
- The servo bench's floor transient moved to the pd bench, which starts in power-down: 16.48 and 16.89 pA at ff_hot.
- ngspice's direct Newton attempt fails on the drawn channel from its default start before gmin stepping finds the operating point; with ``noopiter`` the servo bench's operating point took 6.7 s in place of 23.5 s and landed on the same point (CSAOUT to 1e-8 V, the standing current to 0.0003 %). The operating-point benches and the model's channel decks skip the attempt, and in CI's next run every figure of the channel's table matched the run before to 6e-5 (commit 6319f2a against 892b84c).
- With that, the servo bench runs under KLU again: at the four corners and the six crossings it converged and read the same standing currents and ranges, at about two thirds of the time. The ac, psr and loop_diff benches under KLU read each figure at the four corners as under ngspice's own solver and converged at the six crossings, and the ac bench at ss_cold took 16.5 s in place of 31.2 s; but in CI's run at commit 1c7398b the planted fault feedback_capacitor_decade (C_f ten times too large) lost its operating point at ss_cold to the transient fallback under KLU, so that bandwidth gave no figure and the fault was not caught. The three benches went back to ngspice's own solver. The servo loop bench under KLU lost its operating point at ss_cold and 3 nA to the transient fallback, and stays under ngspice's own solver, as does the noise bench, which was not tried under KLU (the model's decks record that KLU breaks ``.noise``).
- The macro's step bench under a 10 ns step limit in place of 5 ns passed at every corner and read each step's size within 0.01 %, and at tt took 535 s in place of 759 s; under 20 ns it stopped at ss_cold 18.5 us into the run ('timestep too small').

Tried and dropped: the channel's step bench with its steps 10 us apart from 70 us (as the macro's) read the fourth step 2 % higher than with steps 20 us apart, so the bench keeps its timeline; the servo's range swept in 200 pA steps saved a fifth of the sweep and read 4.011 in place of 4.032 nA at ss_cold; a sweep in 500 pA steps to 3 nA and 100 pA beyond took twice as long at ss_cold.
CI's runs: 1964 s and 227.9 CPU-minutes at commit 892b84c (step limits, fits and floor), 1419 s and 174.2 CPU-minutes at commit 6319f2a (noopiter), 1223 s and 146.8 CPU-minutes at commit f039318 (the servo under KLU, the macro under 10 ns), 1227 s and 145.2 CPU-minutes at commit ee8b069 (the same benches, after the KLU trial of the ac, psr and loop_diff benches was undone), and 1222 s and 144.0 CPU-minutes at commit 78c4799 (the benches' operating-point options in one include), each ending in SIGNOFF PASS for all five configurations; in the last, every figure of the channel matched the run at 892b84c to 4e-5, and the macro's steps read within 0.01 % of CI's run at 6319f2a.
144 to 147 CPU-minutes is under the bound by 2 to 4 %; the macro's step (about 9 CPU-minutes a corner) and the wake bench (24 runs of about 70 s) are the largest items left.

The macro's wake bench added eight runs of the whole macro with its sequencer on transistors, which take about nine times as long for each microsecond as the channel's co-simulated runs; a 50 ns step limit, which would have saved a quarter to a third, stopped at clock edges (above, "The macro's wake bench stops at a clock edge").
The macro's step bench was folded into the wake bench's runs with +1 nA, which go on with the four steps after the read, so that its four runs of 105 us went; in scratch runs on the machine of CI's run at commit 229776d the macro's benches took 50 CPU-minutes against 27 before.
That run, with all five configurations, took 1000 s and 117.7 CPU-minutes on that machine; the same code has not been run on the slower machine of the earlier runs, where, scaled by the earlier figures, it would come near or over the 150-minute bound.
With the servo's stack capacitors and the wake bench under ngspice's own solver with CLK's edges in 0.1 ns steps, CI's run at commit 4e0e0ca took 1205 s and 140.2 CPU-minutes, 6.5 % under the CPU bound.
