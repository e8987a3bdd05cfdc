import importlib.util
from importlib.machinery import SourceFileLoader
from pathlib import Path

import pytest

from lizard_ohm import gatelevel

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"
PORTS = ["clk", "pd", "q", "qn"]

TINY_SPICE = """\
* tiny on the kit's standard cells
* left out, having no devices: 1 sg13g2_fill_1, 1 sg13g2_fill_2
.subckt tiny_cells VDD VSS CLK PD Q QN
xtie one VDD VSS sg13g2_tiehi
xinv gate_out PD VDD VSS sg13g2_inv_1
xstate_0___DFF_PP0_ state_0_ CLK one gate_out VDD VSS sg13g2_dfrbpq_1
xflop1 state_1_ CLK state_0_ VDD VDD VSS sg13g2_dfrbpq_1
xoutput1 Q state_1_ VDD VSS sg13g2_buf_1
xoutput2 QN state_1_ VDD VSS sg13g2_inv_1
xclkload0 clkload0_Y_open CLK VDD VSS sg13g2_inv_1
xANTENNA_1 CLK VDD VSS sg13g2_antennanp
.ends
"""


@pytest.fixture(scope="module")
def kit():
    return gatelevel.kit_library()


@pytest.fixture()
def tiny():
    return (CASES / "gatelevel_tiny.v").read_text()


def convert(text, kit, ports=PORTS):
    return gatelevel.convert(text, kit, "tiny_cells", ports)


# kit library

def test_kit_pin_order_and_outputs(kit):
    assert kit["sg13g2_dfrbpq_1"].pins == ["Q", "CLK", "D", "RESET_B", "VDD", "VSS"]
    assert kit["sg13g2_dfrbpq_1"].outputs == {"Q"}
    assert kit["sg13g2_lgcp_1"].pins == ["GCLK", "CLK", "GATE", "VDD", "VSS"]
    assert kit["sg13g2_tiehi"].outputs == {"L_HI"}


def test_kit_fill_cells_have_no_devices_and_decaps_do(kit):
    assert kit["sg13g2_fill_1"].devices == 0
    assert kit["sg13g2_fill_2"].devices == 0
    assert kit["sg13g2_decap_4"].devices == 2
    assert kit["sg13g2_antennanp"].devices == 2


# known answer

def test_tiny_netlist_known_answer(kit, tiny):
    assert convert(tiny, kit) == TINY_SPICE


def test_wire_capacitance_from_spef(kit, tiny):
    text = gatelevel.convert(tiny, kit, "tiny_cells", PORTS, spef_text=(CASES / "gatelevel_tiny.spef").read_text())
    assert text == TINY_SPICE.replace(".ends\n", "c_CLK CLK VSS 4e-15\nc_gate_out gate_out VSS 1.5e-15\n"
                                      "c_state_0_ state_0_ VSS 2.5e-15\nc_Q Q VSS 1e-15\n.ends\n")


def test_spef_capacitance_unit_is_applied():
    spef = (CASES / "gatelevel_tiny.spef").read_text().replace("*C_UNIT 1 PF", "*C_UNIT 1 FF")
    assert gatelevel.read_spef(spef)["gate.out"] == pytest.approx(1.5e-18)


def test_spef_net_that_no_cell_uses_fails(kit, tiny):
    spef = (CASES / "gatelevel_tiny.spef").read_text().replace("*D_NET q 0.001", "*D_NET spare 0.001")
    with pytest.raises(gatelevel.GateLevelError, match="spare, which no cell uses"):
        gatelevel.convert(tiny, kit, "tiny_cells", PORTS, spef_text=spef)


@pytest.mark.parametrize("old, new", [("*D_NET *2 0.0015", "*D_NET *2 0.00x5"), ("*D_NET *3 0.0025", "*D_NET *9 0.0025"),
                                      ("*C_UNIT 1 PF", "*C_UNIT 1 PICOFARAD"), ("*D_NET q 0.001", "*D_NET q")])
def test_garbled_spef_fails(old, new):
    spef = (CASES / "gatelevel_tiny.spef").read_text()
    assert old in spef
    with pytest.raises(gatelevel.GateLevelError):
        gatelevel.read_spef(spef.replace(old, new))


def test_port_order_follows_the_list(kit, tiny):
    header = convert(tiny, kit, ["qn", "q", "pd", "clk"]).splitlines()[2]
    assert header == ".subckt tiny_cells VDD VSS QN Q PD CLK"


def test_assign_joins_nets(kit, tiny):
    text = tiny.replace(".X(q));", ".X(late));").replace("endmodule", "assign q = late;\nendmodule")
    assert "xoutput1 Q state_1_ VDD VSS sg13g2_buf_1" in convert(text, kit)


def test_assign_of_a_constant_feeds_the_rail(kit, tiny):
    text = tiny.replace("RESET_B(1'b1)", "RESET_B(high)").replace("endmodule", "assign high = 1'b1;\nendmodule")
    assert "xflop1 state_1_ CLK state_0_ VDD VDD VSS sg13g2_dfrbpq_1" in convert(text, kit)


def test_port_tied_to_a_constant_fails(kit, tiny):
    text = tiny.replace(".Y(qn)", ".Y(spare)").replace("endmodule", "assign qn = 1'b0;\nendmodule")
    with pytest.raises(gatelevel.GateLevelError, match="can't do without a device"):
        convert(text, kit)


def test_ports_joined_fail(kit, tiny):
    text = tiny.replace(".Y(qn)", ".Y(spare)").replace("endmodule", "assign qn = q;\nendmodule")
    with pytest.raises(gatelevel.GateLevelError, match="can't do without a device"):
        convert(text, kit)


def test_constant_low_is_vss(kit, tiny):
    assert "xflop1 state_1_ CLK state_0_ VSS VDD VSS" in convert(tiny.replace("RESET_B(1'b1)", "RESET_B(1'b0)"), kit)


def test_command_writes_the_subcircuit(tmp_path):
    output = tmp_path / "cells.spice"
    assert gatelevel.main([str(CASES / "gatelevel_tiny.v"), str(output), "--top", "tiny",
                           "--name", "tiny_cells", "--ports", ",".join(PORTS)]) == 0
    assert output.read_text() == TINY_SPICE


# refused

def test_unknown_cell_fails(kit, tiny):
    with pytest.raises(gatelevel.GateLevelError, match="nokit_inv_1 is not a cell of the kit"):
        convert(tiny.replace("sg13g2_inv_1 inv ", "nokit_inv_1 inv "), kit)


def test_garbled_line_fails(kit):
    with pytest.raises(gatelevel.GateLevelError, match="expected ','"):
        convert((CASES / "gatelevel_garbled.v").read_text(), kit, ["pd", "q"])


def test_missing_semicolon_fails(kit, tiny):
    with pytest.raises(gatelevel.GateLevelError):
        convert(tiny.replace(".X(q));", ".X(q))"), kit)


def test_unreadable_character_fails(kit, tiny):
    with pytest.raises(gatelevel.GateLevelError, match="cannot read"):
        convert(tiny.replace("sg13g2_inv_1 inv ", "sg13g2_inv_1 inv # "), kit)


def test_open_input_fails(kit, tiny):
    with pytest.raises(gatelevel.GateLevelError, match="input A is not connected"):
        convert(tiny.replace(".A(state[1]), .Y(qn)", ".Y(qn)"), kit)


def test_unknown_pin_fails(kit, tiny):
    with pytest.raises(gatelevel.GateLevelError, match="has no pin B"):
        convert(tiny.replace(".A(state[1]), .Y(qn)", ".B(state[1]), .Y(qn)"), kit)


def test_concatenation_fails(kit, tiny):
    with pytest.raises(gatelevel.GateLevelError, match="only scalars"):
        convert(tiny.replace(".A(clk));\n sg13g2_antennanp", ".A({clk, pd}));\n sg13g2_antennanp"), kit)


def test_part_select_fails(kit, tiny):
    with pytest.raises(gatelevel.GateLevelError, match="only scalars"):
        convert(tiny.replace(".D(state[0])", ".D(state[1:0])"), kit)


def test_bit_outside_bus_fails(kit, tiny):
    with pytest.raises(gatelevel.GateLevelError, match="outside the bus"):
        convert(tiny.replace(".D(state[0])", ".D(state[2])"), kit)


def test_bus_port_fails(kit, tiny):
    with pytest.raises(gatelevel.GateLevelError, match="is a bus"):
        convert(tiny.replace(" input pd;", " input [1:0] pd;"), kit)


def test_escaped_names_that_collide_fail(kit, tiny):
    text = tiny.replace("wire one;", "wire one;\n wire gate_out;").replace(".D(one)", ".D(gate_out)")
    with pytest.raises(gatelevel.GateLevelError, match="both become node gate_out"):
        convert(text, kit)


def test_net_named_like_a_supply_fails(kit, tiny):
    with pytest.raises(gatelevel.GateLevelError, match="both become node"):
        convert(tiny.replace("one", "vdd"), kit)


def test_ports_other_than_the_module_fail(kit, tiny):
    with pytest.raises(gatelevel.GateLevelError, match="do not match"):
        convert(tiny, kit, ["clk", "pd", "q"])


def test_missing_netlist_fails(tmp_path):
    assert gatelevel.main([str(tmp_path / "absent.v"), str(tmp_path / "cells.spice")]) == 1
    assert not (tmp_path / "cells.spice").exists()


# the flow's figures

def _flow_timing():
    loader = SourceFileLoader("flow_timing", str(ROOT / "flow/timing"))
    module = importlib.util.module_from_spec(importlib.util.spec_from_loader(loader.name, loader))
    loader.exec_module(module)
    return module


timing = _flow_timing()

CORNER_LOG = """\
Startpoint: sync[1]$_DFF_PP1_ (rising edge-triggered flip-flop clocked by clk)
            0.088   slack (MET)
corner_endpoints 26
corner_setup_ns 6.951
corner_hold_ns -0.0125
"""

ROUTE_LOG = """\
[INFO DRT-0199]   Number of violations = 7.
[INFO DRT-0199]   Number of violations = 2.
"""

DRC_REPORT = """\
violation type: Short
\tsrcs: net1 net2
\tbbox = ( 10.1, 20.2 ) - ( 10.5, 20.4 ) on Layer Metal2
violation type: Metal2.MinStep
\tsrcs: net3
\tbbox = ( 11.1, 21.2 ) - ( 11.5, 21.4 ) on Layer Metal2
"""


def test_corner_slacks_known_answer():
    assert timing.corner_slacks(CORNER_LOG) == {"endpoints": 26, "setup_ns": 6.951, "hold_ns": -0.0125}


@pytest.mark.parametrize("line", ["corner_setup_ns 6.951\n", "corner_hold_ns -0.0125\n"])
def test_corner_slack_missing_fails(line):
    with pytest.raises(timing.TimingError, match="printed 0 times"):
        timing.corner_slacks(CORNER_LOG.replace(line, ""))


def test_corner_slack_twice_fails():
    with pytest.raises(timing.TimingError, match="printed 2 times"):
        timing.corner_slacks(CORNER_LOG + "corner_hold_ns 0.3\n")


def test_corner_slack_garbled_fails():
    with pytest.raises(timing.TimingError):
        timing.corner_slacks(CORNER_LOG.replace("6.951", "6.9x1"))


def test_unconstrained_design_fails():
    with pytest.raises(timing.TimingError, match="no constrained path"):
        timing.corner_slacks(CORNER_LOG.replace("6.951", "1e+30"))


def test_few_endpoints_fail():
    with pytest.raises(timing.TimingError, match="only 3 timed endpoints"):
        timing.corner_slacks(CORNER_LOG.replace("corner_endpoints 26", "corner_endpoints 3"))


def test_worst_takes_each_minimum_in_both_orders():
    slow = {"setup_ns": 6.9, "hold_ns": 0.23}
    fast = {"setup_ns": 7.5, "hold_ns": 0.09}
    assert timing.worst({"slow": slow, "fast": fast}) == (6.9, 0.09)
    assert timing.worst({"fast": fast, "slow": slow}) == (6.9, 0.09)
    assert timing.worst({"slow": fast, "fast": slow}) == (6.9, 0.09)


def test_worst_of_nothing_fails():
    with pytest.raises(timing.TimingError):
        timing.worst({})


def test_route_violations_known_answer():
    assert timing.route_violations(DRC_REPORT, ROUTE_LOG) == 2


def test_clean_route_is_zero():
    assert timing.route_violations("", ROUTE_LOG.replace("= 2.", "= 0.")) == 0


def test_report_and_log_that_disagree_fail():
    with pytest.raises(timing.TimingError, match="lists 0 violations"):
        timing.route_violations("", ROUTE_LOG)


def test_route_log_without_count_fails():
    with pytest.raises(timing.TimingError, match="no violation count"):
        timing.route_violations(DRC_REPORT, "[INFO DRT-0195] Start detail routing.\n")


def test_missing_report_fails(tmp_path):
    with pytest.raises(timing.TimingError, match="is missing"):
        timing.require(tmp_path / "5_route_drc.rpt")
