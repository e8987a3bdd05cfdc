* Lizard-Ohm loop_csa: CSA loop at the OTA output, reset open or closed, by Tian's double injection
.param rst=0 idc=100p
.option klu
.include operating_point.spice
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
xchannel vdd 0 in out vcm ibias pdin rst boost 0 drive csaout csaout out channel_split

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
