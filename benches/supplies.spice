* Lizard-Ohm bench sources for the operating-point benches: the channel's supply, the bias leg's,
* the column reference's, VCM and the column's bias current
vdd vdd 0 {vdd}
vdd_leg vdd_leg 0 {vdd}
vdd_column vdd_column 0 {vdd}
vvcm vcm_source 0 0.65
ibias_ref bias_gate 0 5u
