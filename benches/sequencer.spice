* Lizard-Ohm bench sequencer: PD pin, clock and the wake-up logic co-simulated in Icarus
* PD is released at {t_release}; PD and CLK reach the channel through 1 kOhm with 2 ns edges.
.include power_up.spice

vpd pd_source 0 pwl(0 0 {t_supply} {vdd} {t_release} {vdd} {t_release + 2n} 0)
rpd pd_source pdin 1k
vclk clk_source 0 pulse(0 {vdd} 0.5u 2n 2n 0.498u 1u)
rclk clk_source clk 1k
cclk clk 0 5f

* the bridges switch at one threshold, as a CMOS input does, so that no edge passes through x
apins [pdin clk] [pd_digital clk_digital] pin_bridge
.model pin_bridge adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p
asequencer [pd_digital clk_digital] [ready_digital boost_digital rst_digital] null sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/wake_seq.vvp"] delay=100p
adrivers [ready_digital boost_digital rst_digital] [ready boost rst] driver_bridge
.model driver_bridge dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n
cready ready 0 10f
