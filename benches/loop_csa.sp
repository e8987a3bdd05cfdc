* Lizard-Ohm loop_csa: CSA loop at the OTA output, reset open or closed, by Tian's double injection
.param rst=0 idc=100p
.option klu
* gmin of 0.1 pS: the default 1 pS is as large as the servo's own conductances, and with it the
* operating point of the drawn core lands railed at ss_cold.
.option gmin=1e-13
* noopiter: from ngspice's default start the direct Newton solve of the drawn channel fails and gmin stepping
* then finds the operating point; skipping the failed attempt gave the same point (CSAOUT to 1e-8 V) in a
* quarter of the time (doc/failures.rst, "CI's time")
.option noopiter
* 1 pS from every node to ground with RST high: at the sf crossing the drawn core's operating point
* otherwise fails every stepping and its transient fallback, while at ff_hot with RST low the same
* shunt makes it fail. ngspice applies an .option inside .if whatever the condition, so an expression
* chooses.
.option rshunt={rst > 0.5 ? 1e12 : 1e30}
.include fixture.spice
.include supplies.spice
.include ../spice/channel.spice

ipore vcm in dc {idc}
vpd pdin 0 0
vrst rst 0 {rst*vdd}
vboost boost 0 {rst*vdd}
xchannel vdd 0 in out vcm ibias pdin rst boost drive csaout csaout out channel_split

.include op_aid_open.spice

* injection: voltage in series from the driver to the load, current into the load side
vinject csaout drive dc 0 ac 1
iinject 0 csaout dc 0 ac 0

.control
ac dec 40 10 1g
alter vinject acmag=0
alter iinject acmag=1
ac dec 40 10 1g
set wr_singlescale
wrdata loop.txt ac1.v(drive) ac1.v(csaout) ac2.i(vinject)
.endc
.end
