* Lizard-Ohm macro wake: output error 50 us after power-down is released, and the step transimpedance, on the whole extracted macro
* The macro wakes through its own sequencer's cells with CLK running through the read, as in use. PD is
* released 5 ns after a CLK rising edge (CLK rises at 0.5 us and every microsecond after), the phase at which
* BOOST falls latest. CLK comes from the kit's sg13g2_buf_1 through 1 kOhm, whose edges are sharper than a
* 2 ns source's; make macro-wake runs the 2 ns source as well (clock_buffer=0).
* With +1 nA of leakage the run goes on past the read with four +-500 pA steps 10 us apart from 61 us, once
* READY has risen; the step post's windows (2 us before an edge, 1 to 3 us after it) fit between them.
.param ileak=1n pd_phase=0.005 t_release={pd_phase * 1u + 4.5u} clock_buffer=1
.csparam t_stop={ileak > 0 ? 94.5u : 59.7u}
* Tight tolerance, as in the channel's benches. Gear integration with a truncation-error factor of 1 and a
* step limit of 10 ns, as the macro's cells need: with a factor of 3 or 7, under trap, or under a 50 ns limit
* the run stopped with 'timestep too small' at a clock edge at one corner or another, even with 1 fS from
* every node to ground (doc/failures.rst, "The macro's wake bench stops at a clock edge").
* ngspice's own solver, not KLU: under KLU the awake operating point at ff_hot with -1 nA failed every
* fallback on this drawing, and it converged when only the order of the netlist's lines changed.
.option reltol=1e-4
.option method=gear trtol=1
.include fixture.spice

* The awake channel's operating point comes first, from each source's dc value: the analog supply up, PD and
* CLK low and the logic unpowered, which holds RST, BOOST and READY at VSS. The transient starts from the
* sources' waveforms at zero, with PD held high, as power_up.spice does.
.include power_up.spice
vlogic dvdd 0 dc 0 pwl(0 0 {t_supply} {vdd})

* PD through 1 kOhm with 2 ns edges; CLK through 1 kOhm from the buffer, on a supply of its own, or from the
* source itself
vpd pd_source 0 dc 0 pwl(0 0 {t_supply} {vdd} {t_release} {vdd} {t_release + 2n} 0)
rpd pd_source pd 1k
* CLK's source is a 2 ns pulse from 0 to VDD, rising at 0.5 us and every microsecond after and falling 0.5 us
* later, written as twenty steps of VDD/20 in series, each with 0.1 ns edges and 0.1 ns after the one before:
* their sum is the same ramp, and each step's corners are breakpoints, so that no time step within an edge is
* longer than 0.1 ns. With the pulse as one source the run stopped with 'timestep too small' at the start of an
* edge in one case or another, where the step had grown to about 0.3 ns as the buffer began to switch.
vclk_0 clk_source clk_step_1 dc 0 pulse(0 {vdd / 20} {0.5u + 0 * 0.1n} 0.1n 0.1n 0.4999u 1u)
vclk_1 clk_step_1 clk_step_2 dc 0 pulse(0 {vdd / 20} {0.5u + 1 * 0.1n} 0.1n 0.1n 0.4999u 1u)
vclk_2 clk_step_2 clk_step_3 dc 0 pulse(0 {vdd / 20} {0.5u + 2 * 0.1n} 0.1n 0.1n 0.4999u 1u)
vclk_3 clk_step_3 clk_step_4 dc 0 pulse(0 {vdd / 20} {0.5u + 3 * 0.1n} 0.1n 0.1n 0.4999u 1u)
vclk_4 clk_step_4 clk_step_5 dc 0 pulse(0 {vdd / 20} {0.5u + 4 * 0.1n} 0.1n 0.1n 0.4999u 1u)
vclk_5 clk_step_5 clk_step_6 dc 0 pulse(0 {vdd / 20} {0.5u + 5 * 0.1n} 0.1n 0.1n 0.4999u 1u)
vclk_6 clk_step_6 clk_step_7 dc 0 pulse(0 {vdd / 20} {0.5u + 6 * 0.1n} 0.1n 0.1n 0.4999u 1u)
vclk_7 clk_step_7 clk_step_8 dc 0 pulse(0 {vdd / 20} {0.5u + 7 * 0.1n} 0.1n 0.1n 0.4999u 1u)
vclk_8 clk_step_8 clk_step_9 dc 0 pulse(0 {vdd / 20} {0.5u + 8 * 0.1n} 0.1n 0.1n 0.4999u 1u)
vclk_9 clk_step_9 clk_step_10 dc 0 pulse(0 {vdd / 20} {0.5u + 9 * 0.1n} 0.1n 0.1n 0.4999u 1u)
vclk_10 clk_step_10 clk_step_11 dc 0 pulse(0 {vdd / 20} {0.5u + 10 * 0.1n} 0.1n 0.1n 0.4999u 1u)
vclk_11 clk_step_11 clk_step_12 dc 0 pulse(0 {vdd / 20} {0.5u + 11 * 0.1n} 0.1n 0.1n 0.4999u 1u)
vclk_12 clk_step_12 clk_step_13 dc 0 pulse(0 {vdd / 20} {0.5u + 12 * 0.1n} 0.1n 0.1n 0.4999u 1u)
vclk_13 clk_step_13 clk_step_14 dc 0 pulse(0 {vdd / 20} {0.5u + 13 * 0.1n} 0.1n 0.1n 0.4999u 1u)
vclk_14 clk_step_14 clk_step_15 dc 0 pulse(0 {vdd / 20} {0.5u + 14 * 0.1n} 0.1n 0.1n 0.4999u 1u)
vclk_15 clk_step_15 clk_step_16 dc 0 pulse(0 {vdd / 20} {0.5u + 15 * 0.1n} 0.1n 0.1n 0.4999u 1u)
vclk_16 clk_step_16 clk_step_17 dc 0 pulse(0 {vdd / 20} {0.5u + 16 * 0.1n} 0.1n 0.1n 0.4999u 1u)
vclk_17 clk_step_17 clk_step_18 dc 0 pulse(0 {vdd / 20} {0.5u + 17 * 0.1n} 0.1n 0.1n 0.4999u 1u)
vclk_18 clk_step_18 clk_step_19 dc 0 pulse(0 {vdd / 20} {0.5u + 18 * 0.1n} 0.1n 0.1n 0.4999u 1u)
vclk_19 clk_step_19 0 dc 0 pulse(0 {vdd / 20} {0.5u + 19 * 0.1n} 0.1n 0.1n 0.4999u 1u)
vclock_supply vdd_clock 0 dc {vdd} pwl(0 0 {t_supply} {vdd})
xclock_buffer clk_buffered clk_source vdd_clock 0 sg13g2_buf_1
rclk_buffered clk_buffered clk {clock_buffer ? 1k : 1t}
rclk_source clk_source clk {clock_buffer ? 1t : 1k}
cready ready 0 10f

ipore vcm in dc {ileak}
istep vcm in pwl(0 0 61u 0 61.02u 500p 71u 500p 71.02u 0 81u 0 81.02u -500p 91u -500p 91.02u 0)
xmacro in out vcm ibias pd clk ready vdd 0 dvdd 0 lizard_ohm_macro

* the operating point's DC paths (op_aid.spice), open in the transient
rop_aid xmacro.xcore_xservo_hold vcm 10g
rop_aid_csa xmacro.csaout in 10g

.control
* The operating-point benches' options (operating_point.spice) for the operating point alone: with a gmin of
* 0.1 pS in the transient the run stopped at a clock edge at ss_cold, and where both ran (with a shunt on
* every node) the wake-up error read the same to 0.001 pA under either gmin (doc/failures.rst).
option gmin=1e-13 noopiter
op
echo "$&v(out) $&v(xmacro.rst) $&v(xmacro.boost)" > awake.txt
option gmin=1e-12
alter rop_aid 1e30
alter rop_aid_csa 1e30

tran 10n $&t_stop 0 10n
* fifteen figures, because at a clock edge the time points lie closer than the default nine tell apart
set wr_singlescale numdgt=15
wrdata wake.txt v(out) v(xmacro.xdifferentiator_inn) v(clk)
let half_supply = v(vdd)[length(v(vdd)) - 1] / 2
meas tran release when v(pd)=$&half_supply fall=1
meas tran rst_fall when v(xmacro.rst)=$&half_supply fall=1 td=$&release
meas tran boost_fall when v(xmacro.boost)=$&half_supply fall=1 td=$&release
meas tran ready_rise when v(ready)=$&half_supply rise=1 td=$&release
echo "$&release $&rst_fall $&boost_fall $&ready_rise" > timing.txt
if t_stop > 60e-6
    echo "61.01e-6 500e-12 71.01e-6 -500e-12 81.01e-6 -500e-12 91.01e-6 500e-12" > edges.txt
end
.endc
.end
