* Lizard-Ohm macro step: transimpedance of the whole macro from +-500 pA steps with 20 ns edges on 100 pA DC
* The macro wakes from power-down through its own sequencer; the first step comes 68 us after PD's release,
* once READY has risen and OUT is valid, and the steps are 10 us apart, which the step post's windows (2 us
* before an edge, 1 to 3 us after it) leave room for. This is shorter than the channel's step bench, whose
* steps start 148 us after the release, because every microsecond of the whole macro is costly.
.param idc=100p t_release=2u
* tight tolerance, as in the channel's step bench; gear integration with a truncation-error factor of 1 for
* the sequencer's cells, which switch at every clock edge here: under trap the cells alone stopped with
* 'timestep too small' at a clock edge at ss_cold, and so did the whole macro under gear with the default
* factor of 7 (doc/failures.rst, "The macro's step bench stops at a clock edge")
.option reltol=1e-4
.option klu
.option method=gear trtol=1
.include fixture.spice
.include power_up.spice

* PD and CLK through 1 kOhm with 2 ns edges, the logic on its own supply
vpd pd_source 0 pwl(0 0 {t_supply} {vdd} {t_release} {vdd} {t_release + 2n} 0)
rpd pd_source pd 1k
vclk clk_source 0 pulse(0 {vdd} 0.5u 2n 2n 0.498u 1u)
rclk clk_source clk 1k
vlogic dvdd 0 pwl(0 0 {t_supply} {vdd})
cready ready 0 10f

ipore vcm in dc {idc}
istep vcm in pwl(0 0 70u 0 70.02u 500p 80u 500p 80.02u 0 90u 0 90.02u -500p 100u -500p 100.02u 0)
xmacro in out vcm ibias pd clk ready vdd 0 dvdd 0 lizard_ohm_macro

.control
* a step limit of 10 ns: under it the run passed at every corner, each step's size within 0.01 % of its size
* under 5 ns, and at tt it took 70 % of the time; at 20 ns it stopped at ss_cold 18.5 us into the run
* (doc/failures.rst, "CI's time")
tran 10n 105u 0 10n
set wr_singlescale
wrdata step.txt v(out)
echo "70.01e-6 500e-12 80.01e-6 -500e-12 90.01e-6 -500e-12 100.01e-6 500e-12" > edges.txt
.endc
.end
