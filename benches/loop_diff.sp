* Lizard-Ohm loop_diff: differentiator loop at the OTA output, by Tian's double injection
.param idc=100p
* No KLU: with it the operating point at ss_cold with the drawn differentiator failed every stepping and
* fell back to a transient, as the drawn core's did in the ac bench; Sparse finds it by gmin stepping.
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

ipore vcm in dc {idc}
vpd pdin 0 0
vrst rst 0 0
vboost boost 0 0
xchannel vdd 0 in out vcm ibias pdin rst boost csaout csaout csaout drive channel_split

.include op_aid_open.spice

* injection: voltage in series from the driver to the load, current into the load side
vinject out drive dc 0 ac 1
iinject 0 out dc 0 ac 0

.control
ac dec 40 10 1g
alter vinject acmag=0
alter iinject acmag=1
ac dec 40 10 1g
set wr_singlescale
wrdata loop.txt ac1.v(drive) ac1.v(out) ac2.i(vinject)
.endc
.end
