The sequencer in power-down
===========================

While PD is high the wake-up sequencer holds RST and BOOST high and READY low, and CLK keeps running at 1 MHz with 2 ns edges.
The sequencer is seven flip-flops and twelve gates of sg13g2_stdcell, and none of them switches while PD is high, so in power-down it draws only the leakage of those nineteen cells.
That is 97 nA of the channel's 213 nA at ff_hot, against 340 nA of 456 nA before, and under 4 nA at the other corners.
The specification's limit on the power-down current is 500 nA, and the channel now stays under 250 nA at every corner.

How it counts
-------------

An eight-state Johnson ring of four flip-flops (0000, 0001, 0011, 0111, 1111, 1110, 1100, 1000) steps on every edge of the gated clock.
At the first edge after PD's release only the ring's first flip-flop has an input that differs from its reset value, so it alone can go metastable, and the second flip-flop takes it a full cycle later.
These two are the two-flop synchroniser of the release, and the count of 3 cycles of RST and 46 of BOOST runs from the second of them, as before.
A stage count of three flip-flops steps through 000, 001, 011, 111, 110, 100 and 101 as the ring leaves 1111, on a clock of its own that a gate holds high at every other edge.
The outputs are decoded from the two counts, with edges counted from PD's release.

.. list-table::
   :header-rows: 1
   :widths: 12 10 12 12 54

   * - Output
     - Edge
     - Ring
     - Stage
     - What changes at that edge
   * - RST falls
     - 5
     - 1111 to 1110
     - 000 to 001
     - the stage leaves 000, and the decode reads the stage alone
   * - BOOST falls
     - 48
     - 1000 to 0000
     - 101
     - the ring's last flip-flop falls in the last stage
   * - READY rises
     - 49
     - 0000 to 0001
     - 101
     - the ring's first flip-flop rises in the last stage, and READY holds the clock from then on

At every edge one input of each decode changes, except at the six edges where the ring leaves 1111 and the stage steps.
At those, BOOST's decode is held by ring[3] and READY's by ring[1], both high, so no output glitches while the sequence runs.
PD enters the last gate of each output, ahead of the reset of the flip-flops, so the outputs do not glitch when PD rises at any point of the sequence either.
The sequencer's testbench checks every output and the gated clock on both sides of every edge at 100 MHz and 1 MHz, for releases at six phases of the clock and for glitches of PD, and its reset test starts every flip-flop unknown.

What sees CLK
-------------

CLK reaches one cell, an sg13g2_or3_1 whose other inputs are PD and READY, and its output is the gated clock.
With PD high the gate's PMOS stack is open and its output is held high, so CLK's slow edges draw no crowbar current in it, and nothing behind it moves.
The gate holds the clock high rather than low, because the ring and READY change just after a rising edge, while the clock is high, and so cannot cut a pulse short.
If PD falls while CLK is low, the gated clock falls with PD and rises with CLK's next edge, and if PD falls while CLK is high, it follows CLK from its fall, so in both cases the first edge after the release is CLK's next rising edge.
The flow builds no clock tree and inserts no port buffer, and it uses the smallest size of each cell, because every cell leaks in power-down.

Cell by cell
------------

The figures are each cell's supply current in power-down from ``make pd-cells`` at commit 33b1a51, which runs the routed netlist alone on the kit's transistors with the pd bench's sources and a meter in every cell's supply, averaged from 10 to 20 us with CLK running.

.. list-table::
   :header-rows: 1
   :widths: 30 16 22 8 8 8 8

   * - Cells
     - Kit cell
     - Why it must be there
     - tt (nA)
     - ss_cold
     - ss_hot
     - ff_hot
   * - ring[0] to ring[3]
     - dfrbpq_1
     - ring and synchroniser
     - 1.38
     - 0.12
     - 0.64
     - 43.12
   * - stage[0] to stage[2]
     - dfrbpq_1
     - stage count
     - 1.02
     - 0.09
     - 0.48
     - 32.40
   * - clock gate
     - or3_1
     - the only cell on CLK
     - 0.28
     - 0.07
     - 0.17
     - 3.06
   * - stage clock
     - nand3b_1
     - steps the stage once a turn
     - 0.16
     - 0.02
     - 0.06
     - 2.91
   * - next states
     - or2_1, nand2_1, inv_1
     - stage count and the ring's feedback
     - 0.20
     - 0.02
     - 0.08
     - 5.15
   * - PD inverted
     - inv_1
     - reset of every flip-flop, and RST's mask
     - 0.05
     - 0.00
     - 0.03
     - 2.65
   * - decodes
     - nand2b_1 twice, inv_1, o21ai_1, or4_1, nor4_1
     - RST, BOOST and READY
     - 0.36
     - 0.04
     - 0.14
     - 6.34
   * - all nineteen cells
     -
     -
     - 3.47
     - 0.39
     - 1.62
     - 95.62

The sequence from PD's fall to READY has 50 states, so it needs at least six flip-flops.
With seven, the ring and the stage move one flip-flop at a time at every edge that moves an output, so the decodes cannot glitch, and the ring's first two flip-flops serve as the synchroniser, where the old design spent two flip-flops on the synchroniser and three on registered outputs.
Each flip-flop leaks 10.7 to 11.0 nA at ff_hot, so the seven are 79 % of the logic's current there, and no cell of the kit's library stores a bit for much less.
Leakage rises about sixtyfold from ss_hot to ff_hot, so ff_hot alone sets the budget.

Before the cut
--------------

The sequencer had eleven flip-flops, a latch-based clock gate and 44 cells in all.
``python3 -m lizard_ohm.cells --netlist`` on the routed netlist of commit 756f933 gives 143 nA at ff_hot and 82 nA at tt in the four cells on CLK (the clock buffer, the two synchroniser flip-flops and the clock gate), which switched at every edge of CLK.
The other nine flip-flops leaked 103 nA at ff_hot, and the remaining 31 cells 92 nA, among them a delay cell of 8 nA that the flow had added for hold and the XOR gates of the binary counter at 4 to 6 nA each.

Results
-------

The pd bench, ``signoff sim signoff/lizard_ohm.toml pd --samples 0``, runs the channel with the drawn core extracted, the differentiator and the bias from their schematics, and the sequencer as the kit's standard cells from its routed netlist.
The figures below are from that bench at commit 33b1a51, and before the cut at commit 756f933.

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Corner
     - Channel (nA)
     - Logic (nA)
     - Channel before (nA)
     - Logic before (nA)
   * - tt
     - 13.6
     - 3.7
     - 98.8
     - 88.9
   * - ss_cold
     - 6.8
     - 0.4
     - 77.3
     - 70.9
   * - ss_hot
     - 13.3
     - 1.7
     - 86.5
     - 74.9
   * - ff_hot
     - 213.2
     - 97.1
     - 455.9
     - 339.8

The logic's share in the pd bench is 1.5 nA above the sum of its cells at ff_hot, the current that RST and BOOST carry into the channel's switches, which the cells alone do not drive.
At the same commit the sequencer's testbench and reset test count no failure, the wake bench at tt reads 0.43 pA with READY rising 48.98 us after the release as before, and the flow's routed layout has 4.58 ns of setup slack and 0.131 ns of hold slack at 100 MHz with 5 % derate and no routing violation.

Layout
------

The flow places the sequencer in a die of 36 um by 60 um, a strip that fits beside the drawn core in a macro of about 250 um.
The cells cover 454 um2, 28 % of the core.
The Metal1 rails are tied to four Metal4 straps of 1.8 um, two for each supply, which run the die's full height and are its pins DVDD and DVSS at the top and bottom edges, so that the macro can give the logic supplies of its own.
The five signal pins are on Metal3 at the left edge.
The final layout is ``build/flow/results/ihp-sg13g2/wake_seq/base/6_final.gds`` after ``make flow``.

Open points
-----------

The RTL models PD's reset as an edge, so a simulation that starts with PD already high and no edge of PD leaves the flip-flops unknown, because the gated clock has no edge either.
The benches raise PD from low or unknown, as the pin does with the supply.
The glitch-free outputs rest on the decodes that synthesis chose, which were read in the routed netlist and not checked by a gate-level simulation with delays.
The flow's ``drc`` target, the kit's minimal rule deck, finds 14 violations in the strip at commit 33b1a51, all of them density and fill rules (Activ, Metal1 to Metal5, TopMetal1 and TopMetal2) that the macro's or the chip's fill must meet, and none of width or spacing.
There is no LVS of the strip, because the flow's ``make lvs`` fails as installed.
