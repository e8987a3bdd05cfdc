* Lizard-Ohm pd: supply current in power-down, averaged after settling, with the sequencer's transistors holding RST and BOOST
.param idc=100p t_release=1
* tight tolerance, as in the wake bench. Gear integration, because the standard cells' transistors stop
* with 'timestep too small' in the supply ramp under the default trapezoidal rule.
* No KLU: with the drawn differentiator's extraction merged, the bench under KLU had not ended after ten
* minutes at any corner, and under ngspice's own solver (Sparse) it ends in under two (doc/failures.rst).
.option reltol=1e-4
.option method=gear
.include fixture.spice
.include sequencer_cells.spice
.include ../spice/channel.spice

ipore vcm in dc {idc}
xchannel vdd 0 in out vcm ibias pdin rst boost channel

.control
tran 10n 20u
let supply = -i(vdd) * 1e9
meas tran idd_na avg supply from=10u to=20u
let logic = i(vlogic) * 1e9
meas tran logic_na avg logic from=10u to=20u
.endc
.end
