* Lizard-Ohm offset: input node against VCM, awake with no pore current
.param idc=0
.option klu
.include operating_point.spice
.include fixture.spice
.include supplies.spice
.include ../spice/channel.spice

ipore vcm in dc {idc}
vpd pdin 0 0
vrst rst 0 0
vboost boost 0 0
xchannel vdd 0 in out vcm ibias pdin rst boost 0 channel

.include op_aid.spice

.control
op
let vin_mv = (v(in) - v(vcm)) * 1e3
print vin_mv
.endc
.end
