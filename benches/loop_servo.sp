* Lizard-Ohm loop_servo: servo loop at its input from CSAOUT, by Tian's double injection
.param idc=100p boost=0
* No KLU: with it the drawn core's operating point at ss_cold failed every stepping and fell back to
* a transient; ngspice's own solver (Sparse) finds it by gmin stepping at every corner, three to four times slower.
.include operating_point.spice
* 1 pS from every node to ground at the ends of the current range, chosen while the bench used KLU: at
* ss_cold with +-3 nA and at ff_hot with -3 nA the drawn core's operating point then failed every stepping and its transient fallback,
* while at 0 and 100 pA at ff_hot the same shunt made it fail. It moved the margin at ss_cold and
* 100 pA by 0.35 deg with BOOST low and 0.01 deg with it high; the pore model's own 100 pS at IN is a
* hundred times more.
* ngspice applies an .option inside .if whatever the condition, so an expression chooses here.
.option rshunt={abs(idc) > 1n ? 1e12 : 1e30}
.include fixture.spice
.include supplies.spice
.include ../spice/channel.spice

ipore vcm in dc {idc}
vpd pdin 0 0
vrst rst 0 0
vboost boost 0 {boost*vdd}
xchannel vdd 0 in out vcm ibias pdin rst boost 0 csaout csaout sense out channel_split

.include op_aid_open.spice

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
