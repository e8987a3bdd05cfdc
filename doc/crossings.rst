Crossings
=========

The sign-off corners pair slow devices with low supply and high-value passives, and fast devices with high supply and low-value passives.
``make crossings`` runs each block's shortest bench once, outside CI, at the crossings that the specification's ranges allow, from ``crossings/lizard_ohm.toml``, which is the channel's configuration with these corners added:

.. list-table::
   :header-rows: 1
   :widths: 22 14 10 10 18

   * - Crossing
     - Devices
     - Supply
     - Temperature
     - Passives
   * - sf, fs
     - sf, fs
     - 1.2 V
     - 27 C
     - typical
   * - ff_hot_low
     - ff
     - 1.14 V
     - 70 C
     - bcs
   * - ff_cold
     - ff
     - 1.26 V
     - 0 C
     - bcs
   * - ss_cold_high
     - ss
     - 1.26 V
     - 0 C
     - wcs
   * - ss_bcs_passives
     - ss
     - 1.14 V
     - 70 C
     - bcs
   * - ff_wcs_passives
     - ff
     - 1.26 V
     - 70 C
     - wcs

The benches are loop_csa (the CSA and the reset switch), loop_diff (the differentiator), loop_servo (the servo loop), servo, pd (the bias and power-down), ac (the whole chain), wake (the channel with its sequencer, PD released at the latest phase) and psr (supply rejection from the channel's VDD pin).
The figures below are from that target at commit 86ba89c, with the drawn core extracted and the differentiator and bias from their schematics.
ff_cold and loop_servo joined the target at commit 5980775, so the table below holds neither; the servo loop's figures at the crossings are in the section after it.
The servo bench's range prints 4.2 nA where the servo holds to the end of its sweeps.

.. list-table::
   :header-rows: 1
   :widths: 14 12 8 9 9 8 9 11 12 10

   * - Crossing
     - pm_csa rst 0 / 1 (deg)
     - pm_diff (deg)
     - standing (pA)
     - range (nA)
     - idd PD (nA)
     - Z_T (MOhm)
     - BW (MHz), HP (kHz)
     - wake error +1 / -1 nA (pA)
     - VDD at 100 kHz (nA/V)
   * - sf
     - 67.7 / 67.1
     - 93.8
     - 21.9
     - 4.2
     - 105
     - 9.99
     - 1.69, 4.72
     - 0.5 / 0.5
     - 0.46
   * - fs
     - 67.9 / 66.8
     - 94.5
     - 17.7
     - 4.2
     - 102
     - 10.03
     - 1.68, 5.33
     - 0.1 / 0.2
     - 0.47
   * - ff_hot_low
     - 67.5 / 64.9
     - 92.9
     - 34.7
     - 4.2
     - 404
     - 9.05
     - 1.97, 4.11
     - 3.0 / 3.3
     - 0.73
   * - ss_cold_high
     - 69.3 / 69.3
     - 95.2
     - 15.0
     - 4.2
     - 87
     - 10.92
     - 1.44, 4.41
     - 1.0 / 3.3
     - 0.41
   * - ss_bcs_passives
     - 63.6 / 63.2
     - 89.6
     - 21.3
     - 4.2
     - 86
     - 9.04
     - 1.98, 4.21
     - 1.0 / 0.9
     - 0.67
   * - ff_wcs_passives
     - 72.4 / 70.4
     - 94.6
     - 37.0
     - 4.2
     - 456
     - 11.09
     - 1.39, 3.85
     - 3.3 / 1.7
     - 0.69

Every figure meets its row, and the supply gain from VDD stays under the project's 2 nA/V.
The servo bench's operating point at fs, which had not converged under KLU, converges with ngspice's own solver; since the benches skip ngspice's direct Newton attempt (noopiter), the servo bench runs under KLU again, and scratch runs of it at each of the six crossings converged and gave standing currents of 14.97 to 36.99 pA and a range of 4.2 nA (``doc/failures.rst``, "CI's time"); the table keeps the run at commit 86ba89c.
The wake bench at ss_bcs_passives and -1 nA first gave no figure, because ngspice had written one time point four times over at a clock edge and the post refused the time axis; the post now drops a row equal to the one before it, and a rerun of that case (``signoff sim crossings/lizard_ohm.toml wake --corner ss_bcs_passives --at ileak=-1n``, which repeated the same point) read by the mended post gives the figure in the table (0.93 pA, and 1.16 pA from READY's rise).
The wake-up error is largest at ss_cold_high (3.3 pA at -1 nA) and ff_wcs_passives (3.3 pA at +1 nA), close to the 3.1 pA of the sign-off corners, and under the 10 pA that the design allows itself.
The power-down current is largest at ff_wcs_passives (456 nA), as at ff_hot.

The servo loop at the crossings
-------------------------------

loop_servo at each crossing (``signoff sim crossings/lizard_ohm.toml loop_servo --corner X``), on the extracted core with the output stacks' capacitors (drawing of commit 9d1a29a), and before them (commit 5980775) at the three crossings that were run then.
pm_servo takes the least over its eight conditions (0, 100 pA and +-3 nA, BOOST low and high), pm_servo_balance over 10, 25, 50 and 75 pA with BOOST high; the least is with BOOST high in every case.

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - Crossing
     - pm_servo (deg)
     - pm_servo_balance (deg)
     - before, pm_servo / balance (deg)
   * - sf
     - 61.18
     - 61.16
     - not run
   * - fs
     - 62.15
     - 62.00
     - not run
   * - ff_hot_low
     - 56.16
     - 55.89
     - 50.14 / 48.55
   * - ff_cold
     - 61.27
     - 60.77
     - 51.62 / 47.61
   * - ss_cold_high
     - 63.45
     - 63.57
     - not run
   * - ss_bcs_passives
     - 52.25
     - 52.32
     - 40.43 / 39.65
   * - ff_wcs_passives
     - 64.76
     - 64.65
     - not run

Every figure now meets the specification's 50 deg; the least, at ss_bcs_passives, is 2.3 deg over it.
