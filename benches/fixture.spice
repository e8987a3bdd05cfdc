* Lizard-Ohm bench fixture: VCM's source impedance, column bias leg, pore and output load
* The sources that feed it come from supplies.spice (operating-point benches) or power_up.spice (transients).

* VCM through its 1 kOhm source impedance
rvcm vcm_source vcm 1k

* column bias leg: a PMOS mirror on VDD sourcing 5 uA into IBIAS
xmbias_ref bias_gate bias_gate vdd_column vdd_column sg13_lv_pmos w=4u l=2u
xmbias_leg ibias bias_gate vdd_leg vdd_leg sg13_lv_pmos w=4u l=2u

* pore: 10 GOhm parallel 1 pF to VCM
rpore in vcm 10g
cpore in vcm 1p

* next stage's sampling capacitor
cload out 0 2p
