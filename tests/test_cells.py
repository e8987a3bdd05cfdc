import pytest

from lizard_ohm import cells

NETLIST = """\
* tiny on the kit's standard cells
.subckt wake_seq_cells VDD VSS CLK PD RST BOOST READY
xinv gate_out PD VDD VSS sg13g2_inv_1
xflop state CLK gate_out VDD VDD VSS sg13g2_dfrbpq_1
c_state state VSS 1e-15
.ends
"""

CORNER = {"name": "ff_hot", "process": "ff", "vdd": 1.26, "temp": 70}


def test_each_instance_gets_its_own_meter():
    text, instances = cells.metered(NETLIST)
    assert instances == [("xinv", "sg13g2_inv_1"), ("xflop", "sg13g2_dfrbpq_1")]
    lines = text.splitlines()
    assert "xinv gate_out PD supply_xinv VSS sg13g2_inv_1" in lines
    # the flip-flop's reset input stays on VDD, its supply pin moves
    assert "xflop state CLK gate_out VDD supply_xflop VSS sg13g2_dfrbpq_1" in lines
    assert lines.index("v_xflop VDD supply_xflop 0") < lines.index(".ends")
    assert "c_state state VSS 1e-15" in lines


@pytest.mark.parametrize("text", [".subckt empty VDD VSS\n.ends\n",
                                  ".subckt bad VDD VSS A\nxinv A VSS VDD sg13g2_inv_1\n.ends\n"],
                         ids=["empty", "supplies_swapped"])
def test_bad_netlist_fails(text):
    with pytest.raises(cells.CellsError):
        cells.metered(text)


def test_deck_measures_every_meter_in_the_window():
    text, instances = cells.metered(NETLIST)
    deck = cells.deck(text, instances, CORNER, "/kit")
    assert ".lib /kit/libs.tech/ngspice/models/cornerMOSlv.lib mos_ff" in deck
    assert ".temp 70" in deck
    assert "meas tran i_xinv avg i(v.xsequencer.v_xinv) from=1e-05 to=2e-05" in deck
    assert "meas tran i_xflop avg i(v.xsequencer.v_xflop) from=1e-05 to=2e-05" in deck
    assert "vclk clk_source 0 pulse(0 1.26 0.5u 2n 2n 0.498u 1u)" in deck


def test_corners_are_the_locked_ones():
    assert set(cells.corners()) == {"tt", "ss_cold", "ss_hot", "ff_hot"}
