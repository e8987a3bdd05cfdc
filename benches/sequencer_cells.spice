* Lizard-Ohm bench sequencer on transistors: the routed wake_seq on the kit's standard cells
* PD is released at {t_release}; PD and CLK reach the logic and the channel through 1 kOhm with 2 ns edges.
* The logic draws from the channel's VDD through vlogic, which meters its own share.
.include power_up.spice
.include ../build/flow/wake_seq_cells.spice

vpd pd_source 0 pwl(0 0 {t_supply} {vdd} {t_release} {vdd} {t_release + 2n} 0)
rpd pd_source pdin 1k
vclk clk_source 0 pulse(0 {vdd} 0.5u 2n 2n 0.498u 1u)
rclk clk_source clk 1k

vlogic vdd vdd_logic 0
xsequencer vdd_logic 0 clk pdin rst boost ready wake_seq_cells
cready ready 0 10f
