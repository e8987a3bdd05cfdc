Wake-up over the leakage range and the phase of PD's release
=============================================================

The wakeup rows read the output error 50 to 55 us after PD's release at +1 nA and -1 nA of leakage, with PD released 20 ns after a CLK rising edge, the phase at which BOOST falls latest.
Those are samples of the operating range, so ``make wake-sweep`` runs the wake bench outside CI at tt, ss_cold and ff_hot for leakages of -1, -0.3, 0, +0.3 and +1 nA at that phase, and at tt and ss_cold for +-1 nA over the phase of the release, 0.02, 0.25, 0.5, 0.75 and 0.98 of the clock period after a rising edge.
The figures below are from that target at commit 86ba89c, with the drawn core extracted and the differentiator and bias from their schematics; errors are input-referred, in pA, and the limit of the wakeup rows is 20 pA, of which the design allows itself half.
"Lead" is the time from BOOST's fall to the start of the read, and "after READY" the largest error from READY's rise to the end of the read.

Over the leakage, at the latest phase
-------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 12 12 14 18 16 12 14

   * - Corner
     - Leakage
     - Error (the row's figure)
     - Boosted residual before BOOST's fall
     - Step at BOOST's fall
     - Lead (us)
     - After READY
   * - tt
     - -1 nA
     - 0.43
     - 0.36
     - -3.19
     - 2.02
     - 0.63
   * - tt
     - -0.3 nA
     - 0.49
     - 0.32
     - -3.42
     - 2.02
     - 0.65
   * - tt
     - 0
     - 0.49
     - 0.31
     - -4.42
     - 2.02
     - 0.66
   * - tt
     - +0.3 nA
     - 0.39
     - 0.30
     - -3.58
     - 2.02
     - 0.54
   * - tt
     - +1 nA
     - 0.41
     - 0.34
     - -4.45
     - 2.02
     - 0.55
   * - ss_cold
     - -1 nA
     - 2.83
     - 2.21
     - -8.59
     - 2.02
     - 3.09
   * - ss_cold
     - -0.3 nA
     - 1.18
     - 0.71
     - -4.29
     - 2.02
     - 1.37
   * - ss_cold
     - 0
     - 0.66
     - 0.13
     - -2.61
     - 2.02
     - 0.66
   * - ss_cold
     - +0.3 nA
     - 0.31
     - -0.39
     - -1.72
     - 2.02
     - 0.32
   * - ss_cold
     - +1 nA
     - 0.47
     - -1.60
     - 0.63
     - 2.02
     - 0.49
   * - ff_hot
     - -1 nA
     - 3.08
     - 0.96
     - -3.59
     - 2.02
     - 3.08
   * - ff_hot
     - -0.3 nA
     - 3.07
     - 0.96
     - -4.12
     - 2.02
     - 3.07
   * - ff_hot
     - 0
     - 2.81
     - 0.95
     - -5.72
     - 2.02
     - 2.81
   * - ff_hot
     - +0.3 nA
     - 2.89
     - 0.94
     - -2.23
     - 2.02
     - 2.89
   * - ff_hot
     - +1 nA
     - 2.87
     - 0.90
     - -0.62
     - 2.02
     - 2.87

Over the phase of the release
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 12 12 12 14 14 12 12 12

   * - Corner
     - Leakage
     - Phase
     - Error (the row's figure)
     - Step at BOOST's fall
     - Lead (us)
     - READY after release (us)
     - After READY
   * - tt
     - -1 nA
     - 0.02
     - 0.43
     - -3.19
     - 2.02
     - 48.98
     - 0.63
   * - tt
     - -1 nA
     - 0.25
     - 0.42
     - -3.09
     - 2.25
     - 48.75
     - 0.62
   * - tt
     - -1 nA
     - 0.5
     - 0.41
     - -2.89
     - 2.50
     - 48.50
     - 0.62
   * - tt
     - -1 nA
     - 0.75
     - 0.39
     - -3.72
     - 2.75
     - 48.25
     - 0.61
   * - tt
     - -1 nA
     - 0.98
     - 0.38
     - -2.99
     - 2.98
     - 48.02
     - 0.61
   * - tt
     - +1 nA
     - 0.02
     - 0.41
     - -4.45
     - 2.02
     - 48.98
     - 0.55
   * - tt
     - +1 nA
     - 0.25
     - 0.40
     - -3.84
     - 2.25
     - 48.75
     - 0.54
   * - tt
     - +1 nA
     - 0.5
     - 0.40
     - -4.41
     - 2.50
     - 48.50
     - 0.54
   * - tt
     - +1 nA
     - 0.75
     - 0.39
     - -4.31
     - 2.75
     - 48.25
     - 0.53
   * - tt
     - +1 nA
     - 0.98
     - 0.38
     - -3.69
     - 2.98
     - 48.02
     - 0.53
   * - ss_cold
     - -1 nA
     - 0.02
     - 2.83
     - -8.59
     - 2.02
     - 48.98
     - 3.09
   * - ss_cold
     - -1 nA
     - 0.25
     - 2.80
     - -7.95
     - 2.25
     - 48.75
     - 3.09
   * - ss_cold
     - -1 nA
     - 0.5
     - 2.76
     - -8.60
     - 2.50
     - 48.50
     - 3.08
   * - ss_cold
     - -1 nA
     - 0.75
     - 2.73
     - -7.50
     - 2.75
     - 48.25
     - 3.07
   * - ss_cold
     - -1 nA
     - 0.98
     - 2.70
     - -7.95
     - 2.98
     - 48.02
     - 3.07
   * - ss_cold
     - +1 nA
     - 0.02
     - 0.47
     - 0.63
     - 2.02
     - 48.98
     - 0.49
   * - ss_cold
     - +1 nA
     - 0.25
     - 0.46
     - 0.63
     - 2.25
     - 48.75
     - 0.50
   * - ss_cold
     - +1 nA
     - 0.5
     - 0.44
     - 1.04
     - 2.50
     - 48.50
     - 0.50
   * - ss_cold
     - +1 nA
     - 0.75
     - 0.43
     - 1.00
     - 2.75
     - 48.25
     - 0.50
   * - ss_cold
     - +1 nA
     - 0.98
     - 0.42
     - 0.56
     - 2.98
     - 48.02
     - 0.50

Every case reads 3.08 pA or less at the read and 3.09 pA or less from READY's rise on, the largest at ff_hot, where every leakage reads 2.8 to 3.1 pA, and at ss_cold with -1 nA; BOOST falls at least 2.02 us before the read.
Over the phase the error moves by under 0.2 pA: what the boosted loop leaves before BOOST's fall (2.2 pA at most, at ss_cold and -1 nA) hardly changes in the last microsecond, and the fall's transient is over before the read at every phase.
The step at BOOST's fall stays within a few pA at zero leakage as at +-1 nA, as a bumpless shift should.
Before the boosted loop was made faster at the slow corners, the same phase sweep read 13.3 to 13.4 pA at ss_cold and -1 nA over every phase and 4.9 to 7.3 pA at +1 nA, worst at the latest phase (extracted core, commit f125eed, from the servo of that commit).
