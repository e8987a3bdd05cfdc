* Lizard-Ohm bias_currents: the bias's output currents against IBIAS, each output into its next stage's input device
.include supplies.spice

* column bias leg, as in the channel's fixture
xmbias_ref bias_gate bias_gate vdd_column vdd_column sg13_lv_pmos w=4u l=2u
xmbias_leg ibias_leg bias_gate vdd_leg vdd_leg sg13_lv_pmos w=4u l=2u
vsense_bias ibias_leg ibias 0

* PD low through its 1 kOhm source
vpd pd_source 0 0
rpd pd_source pdin 1k

xbias vdd 0 ibias pdin pd pdb csa diff servo bias

* CSA's reference diode and its degeneration
vsense_csa csa csa_load 0
xcsa_diode csa_load csa_load csa_degeneration 0 sg13_lv_nmos w=4u l=1u
xcsa_resistor csa_degeneration 0 0 rppd w=0.5u l=18.6u

* differentiator's bias diode and its switch replica
vsense_diff diff diff_load 0
xdiff_diode diff_load diff_load diff_switch 0 sg13_lv_nmos w=8u l=2u ng=2
xdiff_switch diff_switch pdb 0 0 sg13_lv_nmos w=1u l=0.13u

* servo's bias diode on its stacked footer
vsense_servo servo servo_load 0
xservo_diode servo_load servo_load servo_footer 0 sg13_lv_nmos w=4u l=1u ng=2
xservo_footer_0 servo_footer pdb servo_footer_1 0 sg13_lv_nmos w=20u l=0.13u
xservo_footer_1 servo_footer_1 pdb 0 0 sg13_lv_nmos w=20u l=0.13u

.control
op
let ibias = i(vsense_bias)
let icsa = i(vsense_csa)
let idiff = i(vsense_diff)
let iservo = i(vsense_servo)
let isupply = -i(vdd)
let supply = v(vdd)
echo "$&ibias $&icsa $&idiff $&iservo $&isupply $&supply" > bias_currents.txt
.endc
.end
