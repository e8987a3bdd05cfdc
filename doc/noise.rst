Noise by block
==============

The noise row divides the output noise from 1 to 100 kHz by 10 MOhm, and its worst corner is ss_hot, where R_f is 11 % high and the devices are warm.
The noise bench runs a second ``.noise`` over that band and prints each block's share as the RSS of its devices' own integrated totals, so the shares add in power to the judged figure.
The table below is from that bench at ss_hot in CI's run at commit f039318, with every leaf extracted (capacitance only) and the wires from the macro's extraction; the pore carries 100 pA of DC current.

.. list-table::
   :header-rows: 1
   :widths: 40 20

   * - Block
     - pA rms at IN
   * - Whole channel (the noise row)
     - 4.05
   * - Servo
     - 2.81
   * - R_f (200 kOhm at ss_hot)
     - 2.04
   * - CSA
     - 1.88
   * - Differentiator
     - 0.66
   * - Pore model (10 GOhm)
     - 0.47
   * - VCM's 1 kOhm source impedance
     - 0.19
   * - Bias block
     - 0.15
   * - Drawn core's dummy devices and other unmatched devices
     - 0.18
   * - Bench's PMOS bias leg
     - 0.14
   * - Reset switch
     - 0.02

The breakdown inside the servo and the CSA below is from the sign-off run at commit 280d71b, before the CSA's input cascodes were stacked and the reset switch's inner device became an NMOS; it was not rerun since.
Inside the servo, the output stacks make 1.95 pA: the sink stack carries the pore's 100 pA and its shot noise is the budget's shot line, which no design removes.
The transconductor from C_s makes 1.90 pA, mostly its diode loads and the copies into the splitter at 3 uA; its tails were raised from 2.4 to 3 uA to give the servo 4 nA of range at ss_cold, which cost about 0.1 pA of the total.
The proportional and integral pairs make 0.41 and 0.36 pA, and the splitter and mirrors under 0.1 pA.
Inside the CSA the input pair makes 1.47 pA (half of it 1/f noise, the rest channel and gate-current noise), the folding sources 0.93 pA, and the filtered tail and its bias 0.21 pA, down from about 2.7 pA in the bias chain before the filter.

A real pore adds its own current noise beside the bench's noise-free DC source, and that is not in these figures.
