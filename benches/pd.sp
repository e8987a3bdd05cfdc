* Lizard-Ohm pd: supply current in power-down, averaged after settling, with the sequencer holding RST and BOOST
.param idc=100p t_release=1
* tight tolerance, as in the wake bench, whose sequencer and wake-up this run shares
.option reltol=1e-4
.option klu
.include fixture.spice
.include sequencer.spice
.include ../spice/channel.spice

ipore vcm in dc {idc}
xchannel vdd 0 in out vcm ibias pdin rst boost channel

.control
tran 10n 20u
let supply = -i(vdd) * 1e9
meas tran idd_na avg supply from=10u to=20u
.endc
.end
