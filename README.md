# Lizard-Ohm

Lizard-Ohm is a hard-macro current front end for one channel of a solid-state nanopore sequencing array on IHP SG13G2.
It turns the pore current into a voltage at 10 MΩ from a few kHz to beyond 1 MHz, and it has a power-down pin with a defined wake-up.
The channel is a continuous-time integrator-differentiator: a charge-sensitive amplifier (CSA) integrates the pore current on 200 fF, a differentiator with 10 pF in and 200 kΩ ∥ 530 fF in feedback restores a flat 10 MΩ, and an active DC servo returns the pore's DC current to the input through a 1:1000 class-AB current attenuator, which sets the high-pass corner.
All devices are sg13_lv, on 1.14 to 1.26 V over 0 to 70 °C.
The datasheet, with the ports, the wake-up timing, the results and the main curves, is [doc/datasheet.md](doc/datasheet.md).

```
              C_int 200 fF                         R_f 200 kOhm || C_f 530 fF
           +----||-------+                        +------/\/\/----+
           |  reset T-sw |                        |               |
 IN o------+---[csa_ota]-+--- CSAOUT ---||--------+---[diff_ota]--+------o OUT (2 pF)
 (pore)    |     (VCM)   |          C_d 10 pF         (VCM)
           |             |
           +--<--[servo: OTA, C_s, class-AB splitter, /1000 mirrors]
                  RST  BOOST
 PD o--[bias: IBIAS mirrors, PD/PDB]      CLK, PD o--[wake_seq]--o READY, RST, BOOST
```

## How it works

The block figures in this section come from scratch runs of each block at the named corner on the schematic, made while the blocks were designed; the results table below comes from the sign-off run.

The CSA (`csa_ota`) is a folded cascode with a 350 µm / 0.4 µm NMOS input pair in weak inversion (C_gs about 0.19 pF, g_m1 3.9 mS at ss_hot), and about 490 µA in all.
The pair's own cascodes, two stacked NMOS a side, keep the fold nodes' noise and the supply off IN: the lower one's gate is a level set by a diode above the pair's tail, filtered by a pseudo-resistor onto 6 pF returned to INP, and the upper one's gate is VDD through a pseudo-resistor onto 3 pF to VSS, so that neither gate follows VDD at the signal's frequencies (before this, the cascode gates sat on VDD and 72 nA/V of VDD reached IN at 100 kHz).
Each of its mirrors is cut for power-down on its drain side, where the cut's on-resistance, which follows VDD, does not move the current.
Its tail's gate is fed through a weak-inversion pseudo-resistor onto 3 pF, because the tail current's noise moves the pair's common source and reaches IN through the C_gs of the IN-side device; RST shorts the resistor, so the tail settles while the CSA is held in reset.
It integrates the pore current on C_int, so CSAOUT moves by −I/(s·C_int).
The differentiator (`diff_ota`, a two-stage Miller OTA of 117 µA) takes CSAOUT through C_d into its virtual ground, and its GBW of about 70 MHz gives the coupled second-order response a Q near 0.63.
In band OUT = VCM + R_f·C_d/C_int · I = VCM + 10 MΩ · I, with the upper pole at 1/(2π·R_f·C_f) = 1.5 MHz.

The servo (`servo`) is a PI loop around the CSA's integrator with three input pairs that compare CSAOUT with VCM.
The proportional pair (0.5 µA) feeds the splitter directly and sets ω1 = G_p/(N·C_int), about 2π·6.8 kHz at tt.
The fixed integral pair, at about 2 nA a side, always charges C_s (6 pF), whose voltage reaches the splitter through a degenerated transconductor; it sets ωz near 0.3·ω1, which puts the high-pass corner near 5 kHz at tt.
The second integral pair runs at about 100 times the fixed pair's transconductance in both gears, and BOOST only steers its output between C_s and a dump at VCM and opens a switch across R_b (1.1 MΩ at tt, part rhigh and part rppd so that it spreads only 1.7:1 over corners) in series with C_s.
In boost the integral gain is about K² = 100 times and the proportional gain, through R_b, about K = 10 times the normal, so both roots of the loop speed up tenfold; at BOOST's fall no branch current changes and R_b carries no current at balance, so the shift steps nothing.
The class-AB splitter divides the control current between an NMOS sink mirror and a PMOS source mirror, each dividing by about 1000, and their output devices (8 series NMOS of 0.15 µm by 0.13 µm, 4 series PMOS of 0.15 µm by 0.5 µm) are the source-sink pair at IN; the quiescent current I_q is 26 nA and does not change with BOOST.
In weak inversion every unit of a stack scales its current alike, so the stacks' inner nodes need not move, but where the DC pore current about cancels IN's own leakage both stacks carry only the standing current, an upper inner node is then held by about 1 nS, and the units' gate overlaps would pull it after the gate and slow the stack's current; a MOS capacitor of 3 to 4 fF from each of the two upper inner nodes of the sink stack to VSS, and from the upper one of the source stack to VDD, holds them.
While RST is high both integral pairs are diverted to VCM, so C_s holds, and three small switches hold each node of the fixed integral branch at its twin in the steered pair, so that the branch starts up with the rest; in power-down C_s itself is parked at VCM.

The wake-up sequencer (`rtl/wake_seq.sv`) counts clock edges after PD's release in an eight-state Johnson ring of four flip-flops, whose first two are the release's two-flop synchroniser, and a stage count of three that steps once a turn of the ring; RST falls 5 edges, BOOST 48 and READY rises 49 edges after the release, each decoded where only one input of its decode changes, so that none glitches.
PD is asynchronous, so at 1 MHz BOOST falls 47 to 48 µs and READY rises 48 to 49 µs after the release, by its phase against CLK; at the latest phase BOOST's fall and its transient are over 2 µs before the wakeup rows read OUT, and the 1 µs before READY rises outlasts that transient, so OUT is valid from READY's rise.
PD sets RST and BOOST at once and resets every flip-flop, and one OR gate, the only cell on CLK, holds the clock high while PD or READY is high, so that nothing switches in power-down (`doc/power_down.rst`).
The benches co-simulate it in Icarus through ngspice's d_cosim, and its outputs reach the channel through bridges with 1 ns edges; the pd bench instead carries its routed netlist on the kit's standard-cell transistors, so that the power-down current includes the logic's, and so does the macro's wake bench, so that the clock's edges reach the analog blocks as they do on the chip.
`flow/run` (`make flow`) takes it through OpenROAD-flow-scripts on sg13g2_stdcell at 100 MHz in a strip of 36 µm by 60 µm, with the smallest size of each cell, no clock tree and no port buffers, and with its Metal1 rails on Metal4 straps of its own that end as pins DVDD and DVSS, in place of the stock TopMetal grid.
Its self-checking testbench and its reset test from an unknown state are in `tests/rtl/`.

The Verilog-A model (`model/lizard_ohm.va`, `make model`) is the channel as its small-signal circuit: the CSA's finite g_m1 with C_in and its load, the differentiator's coupled second-order response, the PI servo through the attenuator with its gear, and white and 1/f noise densities.
Its command bench takes every parameter from runs of the blocks at the bench's corner and compares the model's AC with the transistors', and `make record` runs 20 ms of translocation steps on it.

The drawn core (`csa_core`: the CSA, the servo, C_int and the reset switch) is drawn by `layout/csa_core.py` from the kit's PCells, with the input pair in common centroid and dummies, and is 206.5 µm by 171.3 µm (35,389 µm²).
The same script draws two more leaves, each with a sign-off configuration of its own (DRC, LVS and one row on the leaf alone): the bias (48.2 µm by 62.1 µm, its mirror units interleaved; `signoff/bias.toml`, whose row holds the output currents within 5 % of their ratio to IBIAS, 2.5 % at worst at ff_hot) and the differentiator with its passives (82.8 µm by 120.4 µm, the OTA's input pair in common centroid, R_f a serpentine of rppd with dummy ends, INN on the top plates of C_d and C_f; `signoff/differentiator.toml`, whose row is the loop's margin on the extracted leaf, 90.5° at worst at ss_hot). The channel simulates all three leaves from their extractions.
Each leaf's extraction (capacitance only) is merged finger by finger into multi-finger transistors named as in the schematic (`make extract`, `python3 -m lizard_ohm.extraction`), which simulates the core about fifteen times faster than Magic's one device a finger, and signoff matches that netlist against the schematic before it uses it; a resistor drawn as parallel parts takes its schematic name too, numbered, while R_f's serpentine segments keep Magic's names.

![Layout of csa_core](doc/csa_core.png)

The whole channel is one hard macro, drawn by `layout/macro.py` (`make macro`) from the same leaves and the routed sequencer's GDS: 227.0 µm by 311.2 µm (70,664 µm²), against the plan's 250 µm by 250 µm.
The core sits at the bottom, mirrored so that its bus faces a channel of Metal5 tracks; above the tracks stand the bias, the differentiator and the sequencer's strip in a row, the strip mirrored so that its pins face away from the differentiator.
IN comes in on TopMetal2 at the left edge, where the pore's pad is, straight over the core's input stage; VCM and IBIAS leave on Metal5 at the left edge, and OUT and PD at the right.
READY and CLK leave the sequencer at its pins' height straight to the right edge on Metal3 and take no track of the channel, PD's track lies by the core with the other logic lines, and OUT's is the top one, with nothing beside it on its way to the edge: the sequencer couples each clock edge into its own PD input (3.6 fF), and a PD track beside OUT's had put that edge on OUT (`doc/failures.rst`, Clock edges on OUT of the whole macro).
VSS and VDD are TopMetal1 straps over the whole height at the left edge and DVSS and DVDD the logic's own at the right, so that macros abut in a column and the logic's supply currents return on straps of their own; the core's VSS line runs to its strap alone, so that no other block's current, and none of the logic's, flows in the line that ties the core's substrate (that line still carries the core's own current; a tie that carries none is open in `signoff/pending`).
The substrate joins VSS and DVSS, so the extraction and the macro's schematic (`spice/lizard_ohm_macro.spice`) join them too.
The script also writes the macro's LEF abstract (size, every port on its metal, every metal layer obstructed).
Its configuration, `signoff/macro.toml`, runs DRC and LVS on the whole macro with the sequencer's kit cells, checks the LEF, runs the macro's wake bench (`benches/macro_wake.sp`) on the extracted macro at every corner with ±1 nA of leakage, and plants a fault that swaps the core's RST and BOOST lines, which LVS must catch.
The wake bench wakes the macro through its own sequencer, simulated from its routed netlist on the kit's cells with the flow's wire capacitances in place of its extracted transistors, with CLK from the kit's sg13g2_buf_1 through 1 kΩ running through the read, and reads OUT against the awake channel's own operating point, found first in the same run; its rows are macro_wakeup and macro_ready_valid, the wakeup and ready_valid rows on the whole macro.
With +1 nA the run goes on with the channel's four ±500 pA steps, 10 µs apart from 56.5 µs after PD's release (the channel's start 148 µs after it), for the third row, macro_function.
`make macro-wake` runs the same bench with CLK from a 2 ns source, outside CI, and at tt with −0.3, 0 and +0.3 nA; in scratch runs with the deck of commit 4e0e0ca the three leakages and seven of the eight 2 ns cases ran to the end, and the eighth (ss_cold, +1 nA) lost its awake operating point to ngspice's transient fallback (open in `signoff/pending`).
The bench runs under ngspice's own solver, and its clock source is one 2 ns ramp written as twenty 0.1 ns steps in series, so that no time step within an edge passes 0.1 ns: with one pulse source, and under KLU, the run stopped with 'timestep too small' at a clock edge or in the operating point in one case or another, as accidents of the step sequence and the solver's pivots (`doc/failures.rst`, "The macro's wake bench stops at a clock edge").
`make wires` subtracts each leaf's own extraction from the macro's, and `spice/channel.spice` takes what is left on the nets between the leaves as its wire capacitances: about 15 fF on IN, 32 fF on CSAOUT and 13 fF on OUT, of which 13.1 fF couples CSAOUT to VCM; every coupling of CLK to a channel net stays in the list, however small (3.6 fF to PD, 0.06 fF to BOOST and 0.03 fF to RST), and CLK is a port of the channel, which the transient benches drive with their clock.

![Layout of the macro](doc/lizard_ohm_macro.png)

## Simulation conditions

Every bench drives the channel from the specification's pore model (10 GΩ ∥ 1 pF with a DC current and steps with 20 ns edges), feeds VCM through 1 kΩ, takes IBIAS from a PMOS mirror leg on its own supply, feeds PD and CLK through 1 kΩ with 2 ns edges, and loads OUT with 2 pF.
The core, the differentiator and the bias are simulated from their extracted layouts, with the wire capacitances between them that the macro's extraction shows (`make wires`, in `spice/channel.spice`).
The transient benches (step, wake, active, pd) power the chip up from zero in their first microsecond with PD held high, because the operating point in power-down does not converge at ss_cold, and then wake the channel through its sequencer, as the chip does.
The AC, noise, loop, servo and offset benches start from ngspice's operating point of the awake channel with two 10 GΩ aids, from C_s to VCM and (noiseless) across C_int, because neither integrator has a DC path and the operating point otherwise lands railed.
Those aids put the integrators' poles at about 3 Hz and 80 Hz, far under the high-pass corner.
The benches use a gmin of 0.1 pS, because the servo's conductances are as small as the default gmin, and the transient benches use KLU and reltol = 1e-4, because the wake-up error is read at a few hundred microvolts on OUT.
The benches that start from an operating point (ac, psr, servo, loop_servo and the model's AC) use ngspice's own solver, Sparse, because under KLU the drawn core's operating point at ss_cold (and the servo bench's at the fs crossing) failed every stepping; the CSA's and the differentiator's loop benches and the offset bench still use KLU, and .noise never does.

## Benches

| Bench | Figures | Analysis |
|---|---|---|
| step | zt_mohm, one for each of four ±500 pA steps on 100 pA | transient from power-up through the sequencer, steps from 150 µs, lines fitted either side of each edge |
| ac | zt_mohm at 100 kHz, hp_khz, bw_mhz | AC at 100 pA, −3 dB points either side of 100 kHz |
| noise | in_pa, and each block's share (csa_pa, servo_pa, feedback_resistor_pa and so on) | `.noise` at 100 pA, output density integrated from 1 to 100 kHz and divided by 10 MΩ; the shares are the RSS of the devices' own totals from a second `.noise` over the band |
| wake | error_pa at ileak = ±1 nA, with boost_residual_pa, boost_step_pa, boost_lead_us, ready_us and ready_error_pa | transient with the sequencer in Icarus, PD released 20 ns after a CLK rising edge (pd_phase = 0.02, the phase at which BOOST falls latest), largest \|OUT − INN\| / 10 MΩ from 50 to 55 µs after the release; the boosted loop's residual over the last microsecond before BOOST's fall and the step that the fall makes, both input-referred; the time from BOOST's fall to the read; READY's time after the release and the largest error from READY's rise to the end of the read |
| macro_wake | error_pa and ready_error_pa at ileak = ±1 nA, with between_edges_pa, against_inn_pa, boost_residual_pa, boost_step_pa, boost_lead_us and ready_us; zt_mohm with +1 nA | transient of the whole extracted macro, sequencer on the kit's cells, CLK from sg13g2_buf_1 through 1 kΩ and running through the read, PD released 5 ns after a CLK rising edge; \|OUT − OUT at the awake operating point\| / 10 MΩ from 50 to 55 µs after the release and from READY's rise, OUT 10 ns before each clock edge, OUT against INN; with +1 nA four ±500 pA steps from 61 µs |
| psr | vdd_{1khz,10khz,100khz,1mhz}_na_v, the same from VSS, CSAOUT's gain in dB and the charge coupling into IN in fF | AC at 100 pA on the channel's VDD pin alone (the bias leg, the column reference and VCM stay on their own supplies), then on its VSS pin alone against the bench's ground; \|OUT/VDD\| / 10 MΩ in nA/V |
| supply_step (outside CI) | error_pa, rise_error_pa, fall_error_pa | transient at tt: a 10 mV step with 1 µs edges on the channel's VDD pin at 150 µs, down again at 190 µs; largest \|OUT − its line over the 5 µs before the edge\| / 10 MΩ over the 20 µs after each edge, and what is left at the end of them (rise_settled_pa, fall_settled_pa) |
| pd, active | idd_na (with the logic's own logic_na), power_mw | transients, averaged over 10 to 20 µs in power-down with the routed sequencer on standard-cell transistors and CLK running, and 58 to 68 µs after the release |
| servo | standing_pa, range_na, offset_mv (CSAOUT − VCM at zero current), and the output stacks' floor at V_GS = 0 | operating point, two DC sweeps of the pore current from zero out to ±4.2 nA (a side that holds to the end prints 4.2, a lower bound), and a transient that powers the channel down |
| loop_csa, loop_diff, loop_servo | pm_deg | Tian's double injection at the CSA's and the differentiator's outputs, and at the servo's input from CSAOUT, the one wire that carries both of its paths |
| offset | vin_mv | operating point, V(IN) − V(VCM), 20 mismatch samples |
| model | bw_error_pct, and both views' bandwidth, Z_T, high-pass corner and noise | command: block runs for the model's parameters, then the model's AC and `.noise` beside the transistors' |
| seq_bench, seq_reset | failures | command: the sequencer's testbench and reset test in Icarus |
| flow | setup_slack_ns, hold_slack_ns, violations | command: OpenSTA on the routed sequencer at the slow and fast corners with a 5 % derate, and the router's DRC report |

The channel's wake bench reads OUT against INN, the differentiator's virtual ground, where the awake channel's OUT sits at DC (C_d blocks the DC, and R_f carries only the OTA's gate current), because the co-simulated sequencer takes part in one analysis only and the run can't find the awake operating point itself.
INN moves during the read too, so the macro's wake bench, whose sequencer is on transistors, reads OUT against the awake operating point and prints the read against INN beside it.

## Ports

| Port | Direction | Function |
|---|---|---|
| IN | analog in | Pore electrode, held at VCM by the CSA |
| OUT | analog out | VCM + Z_T · I above the high-pass corner, for a 2 pF load; valid while READY is high |
| VCM | analog in | Reference, 0.65 V: pore bias, amplifier inputs, servo target |
| IBIAS | analog in | 5 µA sunk by the channel from the column's PMOS bias leg; cut in power-down |
| PD | digital in | Power-down, active high, asynchronous. Must be held high until VDD, IBIAS and CLK are valid |
| CLK | digital in | Sequencer clock, 1 MHz in the benches |
| READY | digital out | Rises one clock cycle after BOOST's fall, 48 to 49 µs after PD's release at 1 MHz; OUT is valid from its rise |
| VDD, VSS | supply | 1.2 V nominal |

PD is the sequencer's only reset, so powering up with PD low can leave the counter in any state, READY high and the servo never parked.
Hold PD high until the supply, the bias and the clock are valid.

## Results

<!-- results: written by python3 -m lizard_ohm.report from build/signoff/lizard_ohm/spec/table.md -->
Figures from `signoff run signoff/lizard_ohm.toml` in CI's run at commit 4e0e0ca. In the rows marked 'extracted leaves' the core (the CSA, the servo, C_int and the reset switch), the differentiator with its passives and the bias are simulated from their extracted layouts (capacitance only; the core's fingers merged), with the wires between them from the macro's extraction (make wires). The pd row adds the sequencer as the kit's standard cells from the routed netlist, the model row compares the Verilog-A model with the same transistors, and the sequencer's rows judge its RTL and its routed layout. Rows marked 'the project's own row' are not the specification's: their limits are the project's, in signoff/lizard_ohm.toml. The whole extracted macro's rows, its wake-up and its step, are in signoff/macro.toml, outside this table.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | View |
|---|---|---|---|---|---|---|---|---|
| Step transimpedance, +-500 pA steps, typical | at least 7.5, at most 12.5 | 10.034 | MOhm | tt | 10.009 | 10.034 | met | extracted leaves |
| Step transimpedance, +-500 pA steps | at least 7.5, at most 12.5 | 11.161 | MOhm | ss_hot | 9.0567 | 11.161 | met | extracted leaves |
| -3 dB bandwidth, 100 pA DC | at least 1 | 1.4069 | MHz | ss_hot | 1.4069 | 2.022 | met | extracted leaves |
| Output noise 1 to 100 kHz over 10 MOhm, 100 pA DC | at most 5 | 4.0176 | pA | ss_hot | 3.5379 | 4.0176 | met | extracted leaves |
| Transimpedance at 100 kHz, untrimmed | at least 7.5, at most 12.5 | 11.075 | MOhm | ss_hot | 9.0447 | 11.075 | met | extracted leaves |
| Servo high-pass corner, 100 pA DC | at least 2, at most 8 | 3.7396 | kHz | ss_hot | 3.7396 | 4.9175 | met | extracted leaves |
| Output error 50 us after power-down release, 1 nA leakage, input-referred | at most 20 | 5.0526 | pA | ff_hot ileak=-1n | 0.54616 | 5.0526 | met | extracted leaves |
| Output error 50 us after power-down release, 1 nA leakage, under mismatch | at most 20 | 8.8697 | pA | tt ileak=-1n sample 1 | 0.77395 | 8.8697 | met | extracted leaves |
| Supply current in power-down | at most 500 | 212.3 | nA | ff_hot | 7.1121 | 212.3 | met on the schematic | extracted leaves, logic as cells |
| Active power | at most 2.3 | 0.75201 | mW | tt | 0.75201 | 0.75201 | met | extracted leaves |
| Servo standing current, no DC pore current | at most 50 | 37.188 | pA | ff_hot | 12.921 | 37.188 | met | extracted leaves |
| Servo standing current under mismatch | at most 50 | 28.522 | pA | tt sample 18 | 11.79 | 28.522 | met | extracted leaves |
| Servo range, the lesser of source and sink | at least 3 | 4.032 | nA | ss_cold | 4.032 | 4.2 | met | extracted leaves |
| CSA loop phase margin, reset open and closed | at least 50 | 66.247 | deg | ff_hot rst=1 | 66.247 | 68.816 | met | extracted leaves |
| Differentiator loop phase margin | at least 50 | 90.467 | deg | ss_hot | 90.467 | 93.913 | met | extracted leaves |
| Servo loop phase margin over the DC current range, boost off and on | at least 50 | 57.26 | deg | ff_hot boost=1 idc=100p | 57.26 | 78.215 | met | extracted leaves |
| Untrimmed input-node offset, error in the pore bias | no limit | 0.62191 | mV | tt, sigma of 20 samples | 0.62191 | 0.62191 | measured (stretch) | extracted leaves |
| Model -3 dB bandwidth against the transistors | at most 10 | 2.7376 | % | ff_hot | 1.3314 | 2.7376 | met | model and extracted leaves |
| Sequencer self-checking bench failures | at most 0 | 0 |  | tt | 0 | 0 | met | RTL |
| Sequencer reset test, unknown outputs | at most 0 | 0 |  | tt | 0 | 0 | met | RTL |
| Worst setup slack, slow and fast, 5% derate | at least 0 | 4.5784 | ns | tt | 4.5784 | 4.5784 | met | routed layout |
| Worst hold slack, slow and fast, 5% derate | at least 0 | 0.1309 | ns | tt | 0.1309 | 0.1309 | met | routed layout |
| Routed design rule violations | at most 0 | 0 |  | tt | 0 | 0 | met | routed layout |
| Output noise 1 to 100 kHz over 10 MOhm, 100 pA DC | at most 3.5 | 4.0176 | pA | ss_hot | 3.5379 | 4.0176 | missed (stretch) | extracted leaves |
| -3 dB bandwidth, 100 pA DC | at least 2 | 1.4069 | MHz | ss_hot | 1.4069 | 2.022 | missed (stretch) | extracted leaves |
| Output error from READY's rise to 55 us after power-down release, 1 nA leakage, input-referred | at most 20 | 5.0526 | pA | ff_hot ileak=-1n | 0.58657 | 5.0526 | met | extracted leaves, the project's own row |
| Servo loop phase margin with BOOST high, DC pore current near IN's own leakage | at least 50 | 56.994 | deg | ff_hot boost=1 idc=75p | 56.994 | 64.453 | met | extracted leaves, the project's own row |
| Input-referred supply gain from the channel's VDD pin at 100 kHz, 100 pA DC | at most 2 | 1.0635 | nA/V | ff_hot | 0.60836 | 1.0635 | met | extracted leaves, the project's own row |
<!-- end of results -->

The rows still open are listed with their reasons in `signoff/pending`.
Every row is met at every corner with the core, the differentiator and the bias simulated from their extractions and the wires from the macro's, and the four planted faults of the channel and those of the drawn core, the differentiator and the macro are caught; signoff's status words no longer say 'schematic' except in the pd row, whose sequencer cells are the kit's netlists.
The wake-up is read at the latest phase of PD's release; its worst figures, 5.05 pA (ff_hot, −1 nA) and 8.87 pA under mismatch (tt, −1 nA, sample 1; CI's run at commit b2009da, extracted leaves), are under the 10 pA that the design allows itself, half the row's limit; before the servo's stack capacitors they were 3.23 and 5.94 pA (CI's run at commit 229776d), and the drawing that added them moved the servo's logic tracks (`doc/failures.rst`, "The servo loop's margin near balance with BOOST high").
On the whole extracted macro, with its sequencer on the kit's cells and CLK from a kit buffer running through the read, the wake-up reads 1.14 to 3.60 pA against the awake operating point and 1.16 to 3.60 pA from READY's rise, worst at ff_hot with −1 nA (rows macro_wakeup and macro_ready_valid of `signoff/macro.toml`, CI's run at commit 4e0e0ca, extracted macro; 0.75 to 3.10 and 0.82 to 3.23 pA before the servo's stack capacitors, CI's run at commit 229776d); before the macro kept the clock off OUT it read 20.9 pA at tt (scratch run of the same bench on the extracted macro of commit 6e017d0).
The power-down current is 212 nA at ff_hot, under half its limit, with the sequencer's seven flip-flops leaking most of the logic's 97 nA, and the servo loop's margin with BOOST high is 57.3° at ff_hot with 100 pA (pm_servo; CI's run at commit b2009da, extracted leaves) and 57.0° at ff_hot with 75 pA where the DC pore current about cancels IN's own leakage (the project's own row pm_servo_balance, 10 to 75 pA); before the stacks' capacitors that band read 49.3° at worst (ss_cold, 10 pA; scratch run of loop_servo on the extracted core at commit 5980775, `doc/failures.rst`).
The step on the whole extracted macro (macro_function, 7.5 to 12.5 MΩ), now on +1 nA of leakage after the wake-up read, read 9.03 to 11.08 MΩ over the corners and the four steps, 11.08 MΩ at worst at ss_hot, in CI's runs at commits 229776d and 4e0e0ca alike; on 100 pA of DC in its own bench it had read 9.04 to 11.32 MΩ at commit f039318.
The input-referred gain from the channel's VDD pin is at most 0.80 nA/V at 100 kHz; from its VSS pin it is 125 to 149 nA/V (CI's run at commit 229776d), which no row judges yet (`doc/datasheet.md`, Supply rejection). A 10 mV step with 1 µs edges on the VDD pin reads 10.4 pA at tt (`make supply-step` at commit 86ba89c, outside CI).
The servo's and the CSA's loop benches add a 1 pS shunt from every node to ground at ±3 nA and with RST high, where the drawn core's operating point did not converge without it under KLU; the servo loop bench has run without KLU since, and its shunt was kept as it was chosen (`doc/failures.rst`).

The noise by block is in `doc/noise.rst`, the wake-up over the leakage range and the phase of PD's release in `doc/wake_sweep.rst`, and each block's shortest bench at the crossings of the specification's ranges in `doc/crossings.rst`.

## Setting up and running

The sign-off command `signoff` is a tool that this project needs, and it is installed on the design machines with ngspice 45 (with d_cosim), Icarus Verilog, OpenVAF, OpenROAD with OpenROAD-flow-scripts (`FLOW_HOME`, by default `/opt/orfs/flow` in CI), KLayout's Python module (`$PYTHON_EXE`, by default `/opt/eda/bin/python3` in CI) and the IHP SG13G2 kit under `PDK_ROOT`.
Its verdict is its last line, and only `SIGNOFF PASS` is signed off.
On a fresh machine:

```
python3 -m pip install -r requirements.txt && make tt     # the sequencer and its flow, the drawn core, its extraction, the model and every bench at typical
make test                                                   # the measurement tests
```

`make all` builds the sequencer, takes it through the flow (`make flow`), draws the core, the bias and the differentiator (`make layout`), merges the three leaves' extractions (`make extract`), draws the macro with its LEF and merges its extraction (`make macro`) and compiles the model (`make model`); `make signoff` then runs every bench of the channel at every corner, as CI does with `.ci/run` for every configuration in `signoff/`, all five at once.
`make wires` prints the wire capacitances between the leaves from the macro's extraction, in the form that `spice/channel.spice` takes them.
`make seq` runs the sequencer's testbench and reset test alone.
`make crossings`, `make wake-sweep`, `make supply-step` and `make record` run outside CI, and `python3 -m lizard_ohm.plots build/signoff/lizard_ohm` draws the datasheet's curves from a sign-off run.
Open items are listed in `signoff/pending`, and CI prints that list, its wall time and its CPU time.
`.ci/run` on a clean clone with an empty HOME at commit 4e0e0ca (the macro's wake bench under ngspice's own solver, with CLK's edges in 0.1 ns steps) took 1205 s of wall time and 140.2 minutes of CPU time on 8 cores and ended in SIGNOFF PASS for all five configurations (bias, csa_core, differentiator, the channel and the macro), with every planted fault caught, the servo's stack_caps_off among them; the channel's table above and the macro's figures come from it. At commits fceed6e and c731fa0, on the drawing with the servo's stack capacitors, the macro's wake bench under KLU with one 2 ns clock source had stopped in two of its eight cases, and at b2009da, on backward-Euler steps, in one after about 20 minutes; the channel's four configurations passed in each (`doc/failures.rst`, "The macro's wake bench stops at a clock edge").

`.ci/run` on a clean clone with an empty HOME at commit 229776d, with all five configurations at once, took 1000 s of wall time on 8 cores and 117.7 minutes of CPU time, and ended in SIGNOFF PASS for bias, csa_core, differentiator, the channel and the macro, with every planted fault caught; the tables of that time came from it. CI at commit 7d74acb (the macro's post refactored, RST's fall measured) took 1011 s and 118.8 CPU-minutes, with every figure as at 229776d. The macro's wake bench, eight runs of the whole macro of which four carry the steps, took the place of its step bench's four runs and costs about 23 CPU-minutes more on this machine (scratch runs: 50 against 27); at commit 78c4799 the same five configurations without it took 1222 s and 144.0 CPU-minutes on a slower machine (`doc/failures.rst`, CI's time).

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | One block a file: csa_ota, servo, reset_switch, diff_ota, bias, and the levels above them (csa_core, differentiator, channel, lizard_ohm_macro) |
| `layout/` | The script that draws csa_core, the bias and the differentiator, the script that places and wires them with the sequencer into the macro, and the configurations that `signoff extract` reads |
| `rtl/` | The wake-up sequencer, its clock gate, and the shell that ngspice co-simulates |
| `flow/` | The sequencer's OpenROAD flow script, its configuration and constraints, and the timing command |
| `model/` | The channel's Verilog-A model |
| `benches/` | ngspice decks, one for each bench that the specification's rows name |
| `lizard_ohm/` | Measurements on the benches' results (noise and its blocks, corners, phase margin, settling, range), the model's parameters and record, the gate-level netlist's conversion to SPICE, the extraction merge, the wires between the leaves, the results table and the datasheet's curves |
| `tests/` | Tests of the measurements; `tests/cases/` holds the decks and netlists that they read, `tests/rtl/` the sequencer's testbenches and `tests/faults/` the planted faults |
| `signoff/` | The sign-off configurations of the channel, the drawn core, the bias, the differentiator and the macro, the locked limits and the pending list |
| `crossings/` | The channel's configuration with the crossing corners added, for `make crossings` |
| `doc/` | Datasheet, design review, design failures, noise by block, wake-up sweep, crossings, and the curves |
