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
xchannel vdd 0 in out vcm ibias pdin rst boost clk channel

.control
* the servo's output stacks at V_GS = 0 (DR-10): in power-down the mirror gates sit on their rails, so each
* stack's first device carries the stack's own leakage, printed as the floor at the end of the run
save all @n.xchannel.xsplit.xcore.xservo.xsink_out_0.nsg13_lv_nmos[ids] @n.xchannel.xsplit.xcore.xservo.xsource_out_0.nsg13_lv_pmos[ids]
* a step limit of 50 ns, as in the wake bench: 81 s in place of 131 s at ff_hot, and the current read the same
* to 0.02 % (doc/failures.rst, "CI's time")
tran 10n 20u 0 50n
let supply = -i(vdd) * 1e9
meas tran idd_na avg supply from=10u to=20u
let logic = i(vlogic) * 1e9
meas tran logic_na avg logic from=10u to=20u
let last = length(time) - 1
let sink_floor_pa = abs(@n.xchannel.xsplit.xcore.xservo.xsink_out_0.nsg13_lv_nmos[ids][last]) * 1e12
let source_floor_pa = abs(@n.xchannel.xsplit.xcore.xservo.xsource_out_0.nsg13_lv_pmos[ids][last]) * 1e12
print sink_floor_pa source_floor_pa
.endc
.end
