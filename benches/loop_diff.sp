* Lizard-Ohm loop_diff: differentiator loop at the OTA output, by Tian's double injection
.param idc=100p
* No KLU: with it the operating point at ss_cold with the drawn differentiator failed every stepping and
* fell back to a transient, as the drawn core's did in the ac bench; Sparse finds it by gmin stepping.
.include operating_point.spice
.include fixture.spice
.include supplies.spice
.include ../spice/channel.spice

ipore vcm in dc {idc}
vpd pdin 0 0
vrst rst 0 0
vboost boost 0 0
xchannel vdd 0 in out vcm ibias pdin rst boost 0 csaout csaout csaout drive channel_split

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
