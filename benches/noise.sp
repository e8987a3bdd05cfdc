* Lizard-Ohm noise: output noise 1 to 100 kHz over 10 MOhm at 100 pA DC
.param idc=100p
* gmin of 0.1 pS: the default 1 pS is as large as the servo's own conductances, and with it the
* operating point of the drawn core lands railed at ss_cold.
.option gmin=1e-13
* noopiter: from ngspice's default start the direct Newton solve of the drawn channel fails and gmin stepping
* then finds the operating point; skipping the failed attempt gave the same point (CSAOUT to 1e-8 V) in a
* quarter of the time (doc/failures.rst, "CI's time")
.option noopiter
.include fixture.spice
.include supplies.spice
.include ../spice/channel.spice

ipore vcm in dc {idc} ac 1
vpd pdin 0 0
vrst rst 0 0
vboost boost 0 0
xchannel vdd 0 in out vcm ibias pdin rst boost channel

.include op_aid.spice

.control
noise v(out) ipore dec 50 500 200k
setplot noise1
set wr_singlescale
wrdata noise.txt onoise_spectrum

* each device's share over the band, for the breakdown by block
noise v(out) ipore dec 20 1k 100k 1
setplot noise4
print all > noise_devices.txt
.endc
.end
