* Lizard-Ohm supply_step: a 10 mV step with 1 us edges on the channel's VDD pin alone, awake at 100 pA DC
* The channel wakes through its sequencer; the step rises at 150 us and falls at 190 us.
.param idc=100p t_release=2u
* tight tolerance: the error is read as a few hundred microvolts on OUT
.option reltol=1e-4
.option klu
.include fixture.spice
.include sequencer.spice
.include ../spice/channel.spice

* the channel's own pin on a source of its own, ramped up as the others and stepped by 10 mV
vdd_pin vdd_pin 0 pwl(0 0 {t_supply} {vdd} 150u {vdd} 151u {vdd + 10m} 190u {vdd + 10m} 191u {vdd})
ipore vcm in dc {idc}
xchannel vdd_pin 0 in out vcm ibias pdin rst boost clk channel

.control
tran 10n 215u
set wr_singlescale
wrdata supply_step.txt v(out)
echo "150e-6 190e-6" > edges.txt
.endc
.end
