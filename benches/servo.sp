* Lizard-Ohm servo: standing current, range and the output devices' own current at V_GS = 0
.param idc=0
.include fixture.spice
.include supplies.spice
.include ../spice/channel.spice

ipore vcm in dc {idc}
vpd pd_source 0 0
rpd pd_source pdin 1k
vrst rst 0 0
vboost boost 0 0
xchannel vdd 0 in out vcm ibias pdin rst boost channel

.include op_aid.spice

.control
* standing current: the quiescent current that both output stacks carry, awake with no pore
* current. The difference between them is the input node's own DC load (mostly the CSA pair's
* gate tunnelling), which the servo serves like a pore current; it is printed as net_pa.
op
let sink_pa = abs(@n.xchannel.xsplit.xcore.xservo.xsink_out_0.nsg13_lv_nmos[ids]) * 1e12
let source_pa = abs(@n.xchannel.xsplit.xcore.xservo.xsource_out_0.nsg13_lv_pmos[ids]) * 1e12
let net_pa = source_pa - sink_pa
print sink_pa source_pa net_pa
if sink_pa < source_pa
  let standing_pa = sink_pa
else
  let standing_pa = source_pa
end
print standing_pa

* range: the pore current that the servo still holds, swept outward from the awake operating point at
* zero current, so that each point starts from its neighbour's solution
let offset_mv = (v(xchannel.csaout) - v(vcm)) * 1e3
print offset_mv
dc ipore 0 -6n -100p
let sourcing = v(xchannel.csaout) - v(vcm)
dc ipore 0 6n 100p
let sinking = v(xchannel.csaout) - v(vcm)
set wr_singlescale
wrdata range_source.txt dc1.sourcing
wrdata range_sink.txt dc2.sinking

* floor: in power-down the mirror gates sit on their rails, so each stack has V_GS = 0. The chip is
* powered up into power-down from zero (uic), because the operating point in power-down is
* ill-conditioned at ss_cold, and read 20 us later.
let vdd_level = dc2.v(vdd)[0]
alter vpd dc = vdd_level
save @n.xchannel.xsplit.xcore.xservo.xsink_out_0.nsg13_lv_nmos[ids] @n.xchannel.xsplit.xcore.xservo.xsource_out_0.nsg13_lv_pmos[ids]
tran 100n 20u uic
let last = length(time) - 1
let sink_floor_pa = abs(@n.xchannel.xsplit.xcore.xservo.xsink_out_0.nsg13_lv_nmos[ids][last]) * 1e12
let source_floor_pa = abs(@n.xchannel.xsplit.xcore.xservo.xsource_out_0.nsg13_lv_pmos[ids][last]) * 1e12
print sink_floor_pa source_floor_pa
.endc
.end
