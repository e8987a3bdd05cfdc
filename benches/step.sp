* Lizard-Ohm step: transimpedance from +-500 pA steps with 20 ns edges on 100 pA DC
* The channel wakes from power-down through its sequencer and settles for 100 us before the first step.
.param idc=100p t_release=2u
* tight tolerance: the steps are read as a few millivolts on OUT
.option reltol=1e-4
.option klu
.include fixture.spice
.include sequencer.spice
.include ../spice/channel.spice

ipore vcm in dc {idc}
istep vcm in pwl(0 0 150u 0 150.02u 500p 170u 500p 170.02u 0 190u 0 190.02u -500p 210u -500p 210.02u 0)
xchannel vdd 0 in out vcm ibias pdin rst boost clk channel

.control
* a step limit of 50 ns, as in the wake bench: each step's size read the same to 0.0002 MOhm as under 10 ns
* at tt, in half the time (doc/failures.rst, "CI's time")
tran 10n 230u 0 50n
set wr_singlescale
wrdata step.txt v(out)
echo "150.01e-6 500e-12 170.01e-6 -500e-12 190.01e-6 -500e-12 210.01e-6 500e-12" > edges.txt
.endc
.end
