* Lizard-Ohm servo: standing current and range (the output devices' own current at V_GS = 0 is printed by the pd bench)
.param idc=0
* KLU: with the direct Newton attempt first, the drawn core's operating point at the fs crossing failed every
* stepping under KLU, with or without a 1 pS shunt, and the bench ran under ngspice's own solver (Sparse); with
* noopiter (operating_point.spice), KLU finds the same points at every corner and crossing in two thirds of the time
.include operating_point.spice
.option klu
.include fixture.spice
.include supplies.spice
.include ../spice/channel.spice

ipore vcm in dc {idc}
vpd pd_source 0 dc 0
rpd pd_source pdin 1k
vrst rst 0 0
vboost boost 0 0
xchannel vdd 0 in out vcm ibias pdin rst boost 0 channel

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
* zero current, so that each point starts from its neighbour's solution. The sweeps end at 4.2 nA,
* 40 % past the limit, because past its edge the channel rails and the drawn core's operating points
* stop converging at ss_cold; a side that holds to the end prints 4.2 nA, a lower bound.
let offset_mv = (v(xchannel.csaout) - v(vcm)) * 1e3
print offset_mv
dc ipore 0 -4.2n -100p
let sourcing = v(xchannel.csaout) - v(vcm)
dc ipore 0 4.2n 100p
let sinking = v(xchannel.csaout) - v(vcm)
set wr_singlescale
wrdata range_source.txt dc1.sourcing
wrdata range_sink.txt dc2.sinking
.endc
.end
