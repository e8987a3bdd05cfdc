* Lizard-Ohm wake: output error 50 us after power-down is released, with the sequencer co-simulated
* PD is released 20 ns after a CLK rising edge (CLK rises at 0.5 us and every microsecond after),
* the phase at which BOOST falls latest; make wake-sweep moves pd_phase over the period.
.param ileak=1n pd_phase=0.02 t_release={pd_phase * 1u + 9.5u}
* tight tolerance: the wake-up error is read at a few hundred microvolts on OUT
.option reltol=1e-4
.option klu
.include fixture.spice
.include sequencer.spice
.include ../spice/channel.spice

ipore vcm in dc {ileak}
xchannel vdd 0 in out vcm ibias pdin rst boost clk channel

.control
* a step limit of 50 ns: under the 10 ns that a bare 'tran 10n' sets, the run took 114 s at tt in place of
* 71 s, and the error read the same to 0.002 pA at tt, ss_cold and ff_hot (doc/failures.rst, "CI's time")
tran 10n 66u 0 50n
set wr_singlescale
wrdata wake.txt v(out) v(xchannel.xsplit.xdifferentiator.inn)
let half_supply = v(vdd)[length(v(vdd)) - 1] / 2
meas tran release when v(pdin)=$&half_supply fall=1
meas tran rst_fall when v(rst)=$&half_supply fall=1 td=$&release
meas tran boost_fall when v(boost)=$&half_supply fall=1 td=$&release
meas tran ready_rise when v(ready)=$&half_supply rise=1 td=$&release
echo "$&release $&rst_fall $&boost_fall $&ready_rise" > timing.txt
.endc
.end
