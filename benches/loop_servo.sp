* Lizard-Ohm loop_servo: servo loop at its input from CSAOUT, by Tian's double injection
.param idc=100p boost=0
.include fixture.spice
.include supplies.spice
.include ../spice/channel.spice

ipore vcm in dc {idc}
vpd pdin 0 0
vrst rst 0 0
vboost boost 0 {boost*vdd}
xchannel vdd 0 in out vcm ibias pdin rst boost csaout csaout sense out channel_split

.include op_aid_open.spice
* The servo's currents are picoamperes, so the default absolute tolerance and gmin (1 pA, 1 pS) are too
* coarse: with them the operating point at 3 nA lands railed at ss_cold.
.option abstol=1e-14 gmin=1e-15

* injection: voltage in series from the driver to the load, current into the load side
vinject sense csaout dc 0 ac 1
iinject 0 sense dc 0 ac 0

.control
ac dec 40 1 100meg
alter vinject acmag=0
alter iinject acmag=1
ac dec 40 1 100meg
set wr_singlescale
wrdata loop.txt ac1.v(csaout) ac1.v(sense) ac2.i(vinject)
.endc
.end
