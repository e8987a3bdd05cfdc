* Lizard-Ohm bench sources for the transients: the same sources, ramped up from zero in the first
* microsecond with PD held high, so that each run starts from the power-down state that the chip
* reaches itself. The operating point of the channel in power-down is ill-conditioned at ss_cold.
* The dc values are the awake channel's, for a bench that reads its operating point as well.
.param t_supply=1u
vdd vdd 0 dc {vdd} pwl(0 0 {t_supply} {vdd})
vdd_leg vdd_leg 0 dc {vdd} pwl(0 0 {t_supply} {vdd})
vdd_column vdd_column 0 dc {vdd} pwl(0 0 {t_supply} {vdd})
vvcm vcm_source 0 dc 0.65 pwl(0 0 {t_supply} 0.65)
ibias_ref bias_gate 0 dc 5u pwl(0 0 {t_supply} 5u)
