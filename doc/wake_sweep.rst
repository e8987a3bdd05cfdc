Wake-up over the leakage range
==============================

The wakeup rows read the output error 50 to 55 us after PD's release at +1 nA and -1 nA of leakage.
The gear shift is bumpless by construction, so the step at BOOST's fall should not grow between the rows' two values, and ``make wake-sweep`` shows that: it runs the wake bench at tt and ff_hot for leakages of -1, -0.3, 0, +0.3 and +1 nA, outside CI.
The figures below are from that target at commit 280d71b, with the drawn core extracted and the differentiator and bias from their schematics; all figures are input-referred, in pA, and the limit of the wakeup row is 20 pA.

.. list-table::
   :header-rows: 1
   :widths: 14 14 18 20 20

   * - Corner
     - Leakage
     - Error (the row's figure)
     - Boosted residual before BOOST's fall
     - Step at BOOST's fall
   * - tt
     - -1 nA
     - 2.55
     - 0.86
     - -2.17
   * - tt
     - -0.3 nA
     - 1.88
     - 0.64
     - -1.34
   * - tt
     - 0
     - 2.54
     - 0.55
     - -2.40
   * - tt
     - +0.3 nA
     - 2.73
     - 1.02
     - -0.57
   * - tt
     - +1 nA
     - 3.45
     - 1.13
     - 0.64
   * - ff_hot
     - -1 nA
     - 3.95
     - 0.97
     - 1.54
   * - ff_hot
     - -0.3 nA
     - 4.22
     - 0.97
     - 1.25
   * - ff_hot
     - 0
     - 3.89
     - 0.95
     - -1.09
   * - ff_hot
     - +0.3 nA
     - 4.13
     - 0.94
     - 2.05
   * - ff_hot
     - +1 nA
     - 5.28
     - 0.90
     - 3.99

Every leakage stays under 5.3 pA at both corners, and the step at BOOST's fall stays within a few pA at zero leakage as at +-1 nA.
The slowest corner is ss_cold, where the sign-off run at the same commit reads 8.9 pA at +1 nA and 19.1 pA at -1 nA, with a residual of 7.2 pA and a step of -24.5 pA at -1 nA: there the boosted loop has not quite settled when BOOST falls, and the step is the boosted proportional gain dropping on what is left.
