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

The benches are loop_csa (the CSA and the reset switch), loop_diff (the differentiator), servo, pd (the bias and power-down), ac (the whole chain) and wake (the channel with its sequencer).
The figures below are from that target at commit 280d71b, with the drawn core extracted and the differentiator and bias from their schematics.
The servo bench's range prints 4.2 nA where the servo holds to the end of its sweeps.

.. list-table::
   :header-rows: 1
   :widths: 14 12 9 9 11 9 9 9 18

   * - Crossing
     - pm_csa rst 0 / 1 (deg)
     - pm_diff (deg)
     - standing (pA)
     - range (nA)
     - idd PD (nA)
     - Z_T (MOhm)
     - BW (MHz), HP (kHz)
     - wake error +1 / -1 nA (pA)
   * - sf
     - 69.9 / 69.0
     - 96.1
     - 22.7
     - 4.2
     - 6.5
     - 9.94
     - 1.67, 4.73
     - 2.9 / 2.6
   * - fs
     - 69.7 / 68.4
     - 96.4
     - not measured
     - not measured
     - 9.3
     - 9.97
     - 1.65, 5.34
     - 4.1 / 2.4
   * - ff_hot_low
     - 72.7 / 69.8
     - 95.1
     - 36.2
     - 4.2
     - 101
     - 8.99
     - 1.93, 4.13
     - 6.2 / 4.0
   * - ss_cold_high
     - 67.1 / 67.1
     - 97.3
     - 15.7
     - 4.2
     - 3.2
     - 10.88
     - 1.42, 4.42
     - 9.0 / 18.8
   * - ss_bcs_passives
     - 67.5 / 66.9
     - 90.9
     - 21.5
     - 4.2
     - 8.9
     - 8.99
     - 1.94, 4.23
     - 4.2 / 3.3
   * - ff_wcs_passives
     - 74.8 / 72.4
     - 97.2
     - 41.2
     - 4.2
     - 106
     - 11.03
     - 1.37, 3.88
     - 9.7 / 13.0

Every figure that was measured meets its row.
At sf the CSA's reset-loop bench (rst = 1) first reached its operating point only through ngspice's transient fallback, which the post refuses.
With RST high the loop bench now adds a 1 pS shunt from every node to ground, and ``signoff sim crossings/lizard_ohm.toml loop_csa --corner sf,fs`` with the loop bench of commit 501b681 read 69.0 deg there; the other three sf and fs figures of that run are within 0.01 deg of the table's.
At fs the servo bench's operating point does not converge at all, with or without that shunt, and that case stands in ``signoff/pending``.
The wake-up error is largest at ss_cold_high (18.8 pA at -1 nA), close to the 19.1 pA of the ss_cold corner, where the boosted loop settles slowest.
