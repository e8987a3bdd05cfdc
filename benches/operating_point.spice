* Lizard-Ohm benches: the operating-point options of every bench that starts from the awake operating point
* gmin of 0.1 pS: the default 1 pS is as large as the servo's own conductances, and with it the
* operating point of the drawn core lands railed at ss_cold.
.option gmin=1e-13
* noopiter: from ngspice's default start the direct Newton solve of the drawn channel fails and gmin stepping
* then finds the operating point; skipping the failed attempt gave the same point (CSAOUT to 1e-8 V) in a
* quarter of the time (doc/failures.rst, "CI's time")
.option noopiter
