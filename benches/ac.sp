* Lizard-Ohm ac: transimpedance, bandwidth and high-pass corner at 100 pA DC
.param idc=100p
* No KLU: with it the drawn core's operating point at ss_cold failed every stepping and fell back to
* a transient; ngspice's own solver (Sparse) finds it by gmin stepping at every corner, three to four times slower.
.include operating_point.spice
.include fixture.spice
.include supplies.spice
.include ../spice/channel.spice

ipore vcm in dc {idc} ac 1
vpd pdin 0 0
vrst rst 0 0
vboost boost 0 0
xchannel vdd 0 in out vcm ibias pdin rst boost 0 channel

.include op_aid.spice

.control
ac dec 50 10 100meg
set wr_singlescale
wrdata ac.txt v(out)
.endc
.end
