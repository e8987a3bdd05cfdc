* Lizard-Ohm psr: supply rejection, an AC source on the channel's VDD pin alone and then on its VSS pin alone
* The bias leg, the column reference and VCM keep their own quiet supplies, so only the channel's pins move.
.param idc=100p
* No KLU: with it the drawn core's operating point at ss_cold failed every stepping and fell back to
* a transient; ngspice's own solver (Sparse) finds it by gmin stepping at every corner, three to four times slower.
.include operating_point.spice
.include fixture.spice
.include supplies.spice
.include ../spice/channel.spice

ipore vcm in dc {idc}
vpd pdin 0 0
vrst rst 0 0
vboost boost 0 0
vvss vss 0 0
xchannel vdd vss in out vcm ibias pdin rst boost 0 channel

.include op_aid.spice

.control
alter @vdd[acmag]=1
ac dec 20 100 10meg
alter @vdd[acmag]=0
alter @vvss[acmag]=1
ac dec 20 100 10meg
set wr_singlescale
wrdata psr_vdd.txt ac1.v(out) ac1.v(xchannel.csaout) ac1.v(in)
wrdata psr_vss.txt ac2.v(out) ac2.v(xchannel.csaout) ac2.v(in)
.endc
.end
