# Lizard-Ohm datasheet

Lizard-Ohm is a hard-macro current front end for one channel of a solid-state nanopore sequencing array on IHP SG13G2.
It holds the pore electrode at a reference voltage and turns the pore's ionic current into a voltage at 10 MΩ, flat from a few kHz to beyond 1 MHz.
A power-down pin switches the channel off, and a small sequencer brings it back to a settled output within 50 µs.
All devices are sg13_lv, on a 1.14 to 1.26 V supply over 0 to 70 °C.

The channel is a continuous-time integrator-differentiator.
A charge-sensitive amplifier (CSA) integrates the pore current on C_int = 200 fF, a differentiator with C_d = 10 pF in and R_f = 200 kΩ ∥ C_f = 530 fF in feedback restores a flat transimpedance Z_T = R_f·C_d/C_int = 10 MΩ with its upper pole at 1.5 MHz, and an active DC servo returns the pore's DC current to the input through a 1:1000 class-AB current attenuator, which sets the high-pass corner near 4 kHz.
The README explains each block and how the benches drive it.

## Ports

| Port | Direction | Function |
|---|---|---|
| IN | analog in | Pore electrode, held at VCM by the CSA. The servo takes up at least 4.0 nA of DC current either way at every corner |
| OUT | analog out | VCM + Z_T · I above the high-pass corner, for a 2 pF load; valid while READY is high |
| VCM | analog in | Reference, 0.65 V: pore bias, amplifier inputs, servo target |
| IBIAS | analog in | 5 µA sunk by the channel from the column's PMOS bias leg; cut in power-down |
| PD | digital in | Power-down, active high, asynchronous |
| CLK | digital in | Sequencer clock, 1 MHz for the wake-up timing below; it may keep running after READY rises, and may come from a kit standard cell (sg13g2_buf_1 through 1 kΩ in the benches) |
| READY | digital out | Rises one clock cycle after BOOST's fall, 48 to 49 µs after PD's release at 1 MHz; OUT is valid from its rise |
| VDD, VSS | supply | 1.2 V nominal, 1.14 to 1.26 V; the analog blocks' supply |
| DVDD, DVSS | supply | The sequencer's own supply, at VDD's level; DVSS meets VSS through the substrate |

## Power-down and wake-up

While PD is high the bias is off, every static path is cut, C_s of the servo is parked at VCM, RST and BOOST are held high and READY is low.
CLK then reaches only one OR gate, which holds the sequencer's clock high, so no cell switches.
PD must be held high from power-up until VDD, IBIAS and CLK are valid, because PD is the sequencer's only reset.

When PD falls, the sequencer counts CLK edges after its two-flop synchroniser:

| Event | Clock edges after PD's fall | Time at 1 MHz |
|---|---|---|
| RST falls: the CSA starts to integrate and the boosted servo takes the leakage over | 5 | 4 to 5 µs |
| BOOST falls: the servo shifts to its normal gear | 48 | 47 to 48 µs |
| READY rises: OUT is valid | 49 | 48 to 49 µs |
| OUT read by the wakeup rows | | 50 to 55 µs |

The range of each time is the phase of PD's fall within the clock period; PD is asynchronous.
The counts are set for a 1 MHz clock, because the boosted servo needs about 40 µs to settle a 1 nA leakage; the logic itself is timed at 100 MHz.
BOOST's fall leaves a spike at OUT of some tens of pA input-referred that is over within about 1 µs, and a settled step of a few pA, so READY rises one cycle later, and at the latest phase both lie before the read: in CI's run at commit 229776d BOOST fell 2.02 µs before the read and READY rose 48.98 µs after the release at every corner, and OUT stayed within 3.23 pA from READY's rise to the end of the read, both in the channel's wake bench (the project's own row ready_valid) and on the whole macro with CLK running (macro_ready_valid, below).
The wake bench releases PD at that latest phase, 20 ns after a CLK rising edge; `make wake-sweep` repeats it over the phase and over the leakage (`wake_sweep.rst`).
The gear shift moves no static current, so the error that it leaves does not grow with the leakage.
The figure below is the channel's wake bench at tt from CI's run at commit 229776d (all leaves extracted), as OUT less INN (the differentiator's virtual ground, where the awake channel's OUT sits) divided by 10 MΩ; the spikes before 5 µs are the reset, and the one near 48 µs is BOOST's fall.

![Wake-up at typical with ±1 nA of leakage](wakeup.png)

CLK keeps running through the read, as it does in an array, where a column shares one clock among channels that are still waking; the sequencer's own clock stops at READY, but its input keeps switching.
The macro's wake bench runs the whole extracted macro with its sequencer on the kit's cells, CLK from sg13g2_buf_1 through 1 kΩ and PD released 5 ns after a rising edge, and reads OUT against the awake channel's own operating point at the same corner and leakage.
In CI's run at commit 4e0e0ca (extracted macro, with the servo's stack capacitors):

| Corner | Error at 50 to 55 µs, +1 / −1 nA (pA) | From READY's rise (pA) | 10 ns before each clock edge (pA) |
|---|---|---|---|
| tt | 1.14 / 1.71 | 1.16 / 1.71 | 0.50 / 1.05 |
| ss_cold | 1.34 / 1.59 | 1.44 / 2.04 | 0.84 / 0.96 |
| ss_hot | 1.27 / 2.02 | 1.69 / 2.02 | 0.63 / 1.47 |
| ff_hot | 2.15 / 3.60 | 2.15 / 3.60 | 1.39 / 2.84 |

The first column less the last bounds what the clock's edges add at OUT: at most 0.8 pA.
Before the macro's layout kept CLK and the PD track away from C_d and OUT, the same bench read 20.9 pA at tt on the extracted macro of commit 6e017d0 (scratch run; `failures.rst`, Clock edges on OUT of the whole macro).
`make macro-wake` runs the bench with CLK from a 2 ns source instead, outside CI: on the extracted macro of commit 229776d it read 0.19 to 2.55 pA at 50 to 55 µs and 0.37 to 2.84 pA from READY's rise, worst at ss_cold with −1 nA, under the buffer's figures at every corner, so the port needs no particular edge rate. With the stack capacitors (scratch runs with the deck of commit 4e0e0ca) it read 0.56 to 2.91 pA and 0.57 to 2.91 pA in seven of the eight cases, under the buffer's figures or within 0.001 pA of them in each; the eighth, ss_cold with +1 nA, lost its operating point to ngspice's transient fallback (`signoff/pending`). At tt with the buffer, −0.3, 0 and +0.3 nA read 2.20, 1.78 and 1.25 pA.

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

The drawn core's own row, the CSA's phase margin on csa_core alone from its extraction, is judged in a configuration of its own, which also requires its DRC and LVS to be clean; it read 65.61° at worst (ff_hot, RST high) in `signoff run signoff/csa_core.toml` at commit 86ba89c, which ended in SIGNOFF PASS.

## Main curves

The curves come from the run folders of the same sign-off run, drawn by `python3 -m lizard_ohm.plots build/signoff/lizard_ohm`.

![Transimpedance at each corner](transimpedance.png)

![Output noise density divided by 10 MΩ at each corner](noise_density.png)

The noise row integrates the density above from 1 to 100 kHz.
The bench's pore is the specification's model, 10 GΩ ∥ 1 pF with a noise-free DC current, and a real pore adds its own current noise (its shot, 1/f and dielectric noise) on top of every noise figure here.

## Noise by block

The noise bench runs a second `.noise` over the band and prints each block's share as the RSS of its devices' own integrated totals, so the shares add in power to the row's figure.
At ss_hot, the worst corner, in CI's run at commit f039318 (every leaf extracted, 100 pA of DC pore current):

| Block | pA rms at IN, 1 to 100 kHz |
|---|---|
| Whole channel (the noise row) | 4.05 |
| Servo (output stacks' shot noise, transconductor, pairs) | 2.81 |
| R_f, 200 kΩ at ss_hot | 2.04 |
| CSA | 1.88 |
| Differentiator | 0.66 |
| Pore model, 10 GΩ | 0.47 |
| VCM's 1 kΩ source impedance in the bench | 0.19 |
| Drawn core's dummies and unmatched devices | 0.18 |
| Bias | 0.15 |
| The bench's PMOS bias leg | 0.14 |
| Reset switch | 0.02 |

The sink stack of the servo carries the pore's 100 pA, and its shot noise is most of the servo's share; `noise.rst` breaks the servo and the CSA down further.

## Supply rejection

The psr bench drives an AC source on the channel's VDD pin alone, with the bias leg, the column reference and VCM on their own quiet supplies, and prints |OUT/VDD| / 10 MΩ, the current at IN that would give the same output, in nA/V.
A second run drives the channel's VSS pin alone against the bench's ground.
The project's own row supply_rejection holds the VDD figure at 100 kHz to at most 2 nA/V at every corner; the VSS figures have no row.
From CI's run at commit f039318 (every leaf extracted, 100 pA of DC pore current), from VDD in nA/V:

| Corner | 1 kHz | 10 kHz | 100 kHz | 1 MHz | CSAOUT/VDD at 100 kHz (dB) |
|---|---|---|---|---|---|
| tt | 0.157 | 0.180 | 0.510 | 5.77 | -41.3 |
| ss_cold | 0.149 | 0.192 | 0.289 | 3.28 | -44.8 |
| ss_hot | 0.270 | 0.324 | 0.666 | 6.09 | -43.2 |
| ff_hot | 0.174 | 0.181 | 0.800 | 9.04 | -37.8 |

From VSS, in nA/V:

| Corner | 1 kHz | 10 kHz | 100 kHz | 1 MHz | CSAOUT/VSS at 100 kHz (dB) |
|---|---|---|---|---|---|
| tt | 0.900 | 17.2 | 135 | 1193 | 0.8 |
| ss_cold | 1.15 | 16.8 | 143 | 1213 | -0.3 |
| ss_hot | 1.31 | 18.5 | 149 | 1257 | -0.1 |
| ff_hot | 0.655 | 18.3 | 125 | 1147 | 1.9 |

VDD reaches IN with under 1 nA/V up to 100 kHz and 3.3 to 9.0 nA/V at 1 MHz: the input pair's cascodes take their gates from filtered levels, so CSAOUT follows VDD at about −40 dB (before that change the figure was 72 nA/V at 100 kHz at tt).
VSS is another matter: CSAOUT follows it at about 0 dB and 125 to 149 nA/V reach IN at 100 kHz, which the bench reads as a coupling of 190 to 250 fF into IN, of the size of the input pair's gate-bulk capacitance (the path has not been probed device by device).
So 1 mV on the channel's VSS against VCM's ground reads as 0.13 to 0.15 nA at 100 kHz.
The macro keeps the sequencer's logic on straps and pins of its own (DVDD, DVSS) and runs the core's VSS line to its strap alone, so that no other block's current and none of the logic's flows in it; a tie for the core's substrate that carries no current at all is still open (`signoff/pending`).
`make supply-step` runs a 10 mV step with 1 µs edges on the channel's VDD pin at tt, outside CI, and reads OUT against its own line before each edge over the 20 µs after it.
At commit 86ba89c (drawn core extracted, differentiator and bias from their schematics) the largest error was 10.4 pA input-referred after the rise and 10.3 pA after the fall, and 1.5 pA was left 18 to 20 µs after each edge; before the cascodes' change the same step gave 1.15 nA.

## Crossings

Each block's shortest bench was run once, outside CI, at the crossings that the specification's ranges allow (`make crossings`): sf and fs at 1.2 V and 27 °C, fast devices at 1.14 V and 70 °C, slow devices at 1.26 V and 0 °C, and slow devices with bcs passives and fast devices with wcs passives.
In that run, at commit 86ba89c, every figure met its row: the wake-up error at the latest phase was 3.3 pA at most (slow devices at 1.26 V and 0 °C, and fast devices with wcs passives), the supply gain from VDD at 100 kHz 0.73 nA/V at most, and the power-down current 456 nA at most (fast devices with wcs passives).
One wake run first gave no figure because ngspice wrote a time point four times, and its figure comes from a rerun read by the mended post.
`crossings.rst` has every figure.

## The model

The Verilog-A model (`model/lizard_ohm.va`, compiled by OpenVAF) is the channel as its small-signal circuit: the CSA as a transconductor g_m1 with its gain, C_in at IN, its load C_L and C_int in feedback; the differentiator's C_d, R_f ∥ C_f and a single-pole OTA of finite GBW, which gives the coupled second-order response; the PI servo's G_p, G_i, C_s and R_b through the attenuator's ratio N, with BOOST as its gear; and white and 1/f noise densities for the CSA, the differentiator, the servo and IN.
The model bench takes every parameter from runs of the blocks at the same corner through signoff's header and netlist (the passives from their own runs, g_m1 and the servo's gains from the transistors' operating points, the rest from the channel's own AC and `.noise`), and then runs the model's AC beside the transistors' AC.
In the sign-off run of commit 86ba89c:

| Corner | Model bandwidth (MHz) | Transistors (MHz) | Error (%) | Model Z_T at 100 kHz (MΩ) | Transistors (MΩ) | Model noise (pA) | Transistors (pA) |
|---|---|---|---|---|---|---|---|
| tt | 1.685 | 1.685 | 0.01 | 9.95 | 10.01 | 3.66 | 3.55 |
| ss_cold | 1.431 | 1.432 | 0.02 | 10.91 | 10.91 | 3.71 | 3.59 |
| ss_hot | 1.387 | 1.389 | 0.19 | 11.04 | 11.06 | 4.15 | 4.02 |
| ff_hot | 1.972 | 1.991 | 0.94 | 9.03 | 9.06 | 3.73 | 3.62 |

The parameters at tt were g_m1 = 4.45 mS, C_in = 0.52 pF, a differentiator GBW of 70.4 MHz, N = 1198, K = 10.2 and R_b = 1.12 MΩ.
The model leaves out the CSA's fold-node poles and the boosted integrator's leak below a few hundred hertz.

`make record` runs 20 ms of 500 pA translocation steps on the model at tt: seeded exponential dwell times with a 20 µs floor, 20 ns edges on a 100 pA baseline, and the pore model's noise-free DC.
The model's noise sources are silent in a transient, so the record adds the model's own input-referred noise from its `.noise` run as a seeded current at IN.
A step detector (the mean over the next 2 µs less the mean over the last 2 µs, against a 2.5 mV threshold) found all 82 steps with no false one; the step amplitude against 500 pA × 10 MΩ erred by −2.3 % on average, 3.7 % rms and 9.2 % at worst, and the record's own noise integrated to 3.81 pA.
The 20 ms model run took 13 s of CPU time, against 14 s for 200 µs of the transistor channel (`make record` at commit 2fcfb94, model parameters from the model bench at tt).
Over that 200 µs stretch of the same input the model's OUT stays within 0.10 mV rms of the transistors' (a step is 5 mV).

![The model's OUT against the transistors' on the same pore current](record.png)

## The sequencer's logic

The sequencer is 19 standard cells of sg13g2_stdcell (7 flip-flops, one OR gate on CLK and 11 other gates, each of the smallest size), taken through OpenROAD-flow-scripts by `make flow` in a strip of 36 µm by 60 µm with its Metal1 rails on Metal4 straps of its own for the pins DVDD and DVSS.
In the sign-off run of commit 6ed43cb its routed layout has no routing violation, and with a 5 % derate its worst setup slack at 100 MHz is 4.58 ns and its worst hold slack 0.131 ns (slow corner at 1.08 V and 125 °C, fast corner at 1.32 V and −40 °C).
Its self-checking testbench (at 100 MHz and 1 MHz, with PD released for one cycle, asserted again in mid-sequence, glitched, with the clock stopped, and at several phases of PD's release, where it checks READY exactly one cycle after BOOST's fall, BOOST no later than 48 µs and READY no later than 50 µs after the release) and its reset test from an unknown state both count no failure.
The outputs were checked to be free of glitches by reading the routed netlist and by a search for hazards over all states, not by a gate-level simulation with delays.

The pd bench carries the routed netlist on the kit's standard-cell transistors with a running 1 MHz clock with 2 ns edges, so the power-down current includes the logic (sign-off run of commit 6ed43cb, drawn core and bias extracted):

| Corner | Power-down current (nA) | Of it the logic (nA) |
|---|---|---|
| tt | 13.6 | 3.7 |
| ss_cold | 6.8 | 0.4 |
| ss_hot | 13.2 | 1.7 |
| ff_hot | 212.4 | 97.1 |

With PD high no cell switches, so the logic draws only the leakage of its 19 cells, 75 nA of it in the flip-flops at ff_hot; `doc/power_down.rst` has each cell's share.

## Layout

The drawn core (the CSA, the servo, C_int and the reset switch) is 206.5 µm by 171.3 µm, drawn by `layout/csa_core.py` from the kit's PCells with the CSA's input pair in common centroid with dummies.
`layout/csa_core.py` also draws two more leaves, each with a sign-off configuration of its own (DRC, LVS and one row on the leaf alone): the bias (48.2 µm by 62.1 µm, its mirror units interleaved; `signoff/bias.toml`, whose row holds the output currents within 5 % of their ratio to IBIAS, 2.5 % at worst at ff_hot) and the differentiator with its passives (82.8 µm by 120.4 µm, the OTA's input pair in common centroid, R_f a serpentine of rppd with dummy ends, INN on the top plates of C_d and C_f; `signoff/differentiator.toml`, whose row is the loop's margin on the extracted leaf, 90.5° at worst at ss_hot). The channel's rows simulate all three leaves from their extractions, with the wires between them from the macro's extraction.

![Layout of csa_core](csa_core.png)

The channel is one hard macro, `lizard_ohm_macro`, 227.0 µm by 311.2 µm (70,664 µm²), drawn by `layout/macro.py` with its LEF abstract (`make macro`).
Its configuration `signoff/macro.toml` runs DRC and LVS on the whole macro, the sequencer's cells included, checks the LEF, and runs the macro's wake bench on the extracted macro at every corner (above), whose runs with +1 nA go on with the four ±500 pA steps, 10 µs apart from 56.5 µs after PD's release.
In CI's run at commit 4e0e0ca (extracted macro) the macro's transimpedance read 9.03 to 11.08 MΩ over the corners and steps (row macro_function, 7.5 to 12.5 MΩ), 11.08 MΩ at worst at ss_hot, and its wake-up and from READY's rise 3.60 pA at worst (rows macro_wakeup and macro_ready_valid, at most 20 pA), at ff_hot with −1 nA; before the servo's stack capacitors (CI's run at commit 229776d) the step read the same and the wake-up 3.10 and 3.23 pA at worst, at ss_cold with −1 nA.
The sequencer's strip is mirrored so that its pins face away from the differentiator, and READY and CLK leave it straight to the right edge; the PD pin's track lies by the core and OUT's is the channel's top track, because the sequencer couples each clock edge into its own PD input.

| Pins | Edge | Layer |
|---|---|---|
| IN | left, level with the core's input stage | TopMetal2 |
| VCM, IBIAS | left, in the channel between the core and the top row | Metal5 |
| OUT, PD | right, in the same channel | Metal5 |
| READY, CLK | right, level with the sequencer's pins, away from the channel | Metal3 |
| VSS, VDD | left, straps over the whole height | TopMetal1 |
| DVSS, DVDD | right, straps over the whole height | TopMetal1 |

![Layout of the macro](lizard_ohm_macro.png)
