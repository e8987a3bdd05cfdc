* Lizard-Ohm active: supply power awake at 100 pA DC, averaged after the wake-up has ended
.param idc=100p t_release=2u
* tight tolerance, as in the wake bench, whose sequencer and wake-up this run shares
.option reltol=1e-4
.option klu
.include fixture.spice
.include sequencer.spice
.include ../spice/channel.spice

ipore vcm in dc {idc}
xchannel vdd 0 in out vcm ibias pdin rst boost clk channel

.control
* a step limit of 50 ns, as in the wake bench
tran 10n 70u 0 50n
let supply = -(i(vdd) + i(vdd_leg)) * v(vdd) * 1e3
meas tran power_mw avg supply from=60u to=70u
.endc
.end
