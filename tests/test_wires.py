"""The wires between the leaves: the macro's capacitances less each leaf's own"""

import pytest

from lizard_ohm import wires


def test_leaf_capacitance_is_taken_out_and_the_rest_is_wire(tmp_path):
    schematic = tmp_path / "top.spice"
    schematic.write_text(".subckt top IN OUT VSS\nxleaf IN MID VSS leaf\nxdrive MID OUT VSS leaf\n.ends top\n")
    leaf = tmp_path / "leaf.spice"
    leaf.write_text(".subckt leaf A Y VSS\nC0 A Y 2e-15\nC1 Y VSS 1e-15\nC2 A inner 1e-15\n.ends leaf\n")
    macro = tmp_path / "macro.spice"
    # the leaf's 2 fF from IN to MID plus 3 fF of track beside it, its 1 fF to VSS plus 4 fF of track,
    # its 1 fF to an inner net plus 0.5 fF of track over it, and 6 fF from MID's track to an inner net of xdrive
    macro.write_text(".subckt top IN OUT VSS\nC0 IN MID 5e-15\nC1 MID VSS 5e-15\nC2 IN xleaf_inner 1.5e-15\n"
                     "C3 MID xdrive_inner 7e-15\nC4 MID OUT 2e-15\nC5 OUT VSS 1e-15\n.ends top\n")
    between, over = wires.wires(macro, schematic, "top", {"xleaf": leaf, "xdrive": leaf})
    assert between[frozenset(("in", "mid"))] == pytest.approx(3e-15)
    assert between[frozenset(("mid", "vss"))] == pytest.approx(4e-15)
    assert between[frozenset(("mid", "out"))] == pytest.approx(0.0, abs=1e-21)
    assert over["in"] == pytest.approx(0.5e-15) and over["mid"] == pytest.approx(6e-15)


def test_channel_capacitors_keep_couplings_and_put_the_rest_on_vss():
    between = {frozenset(("csaout", "vcm")): 2e-15, frozenset(("csaout", "vss")): 1e-15,
               frozenset(("csaout", "ready")): 3e-15, frozenset(("out", "vcm")): 0.2e-15}
    lines = wires.channel(between, {"csaout": 0.5e-15})
    assert "cw_csaout_vcm CSAOUT VCM 2.0f" in lines
    # 1 fF to VSS, 3 fF to the logic's READY, 0.5 fF over the leaves
    assert "cw_csaout CSAOUT VSS 4.5f" in lines
    assert "cw_out OUT VSS 0.2f" in lines and "cw_vcm VCM VSS 0.2f" in lines


def test_every_coupling_to_clk_stays_however_small():
    between = {frozenset(("csaout", "clk")): 0.019e-15, frozenset(("clk", "rst")): 3e-15,
               frozenset(("clk", "ready")): 8e-15}
    lines = wires.channel(between, {})
    assert "cw_clk_csaout CLK CSAOUT 0.019f" in lines and "cw_clk_rst CLK RST 3.0f" in lines
    # READY is the logic's, so CLK's coupling to it is wire to VSS
    assert "cw_clk CLK VSS 8.0f" in lines and "cw_csaout CSAOUT VSS" not in " ".join(lines)


def test_command_fails_on_a_missing_file(tmp_path):
    assert wires.main(["wires", str(tmp_path / "none.spice"), str(tmp_path / "top.spice"), "x=leaf.spice"]) == 1
