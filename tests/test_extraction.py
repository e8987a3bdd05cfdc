"""Merging the fingers of an extracted netlist."""

import subprocess
import sys
from pathlib import Path

import pytest

from lizard_ohm import extraction

ROOT = Path(__file__).resolve().parent.parent

NETLIST = """* pair, extracted
.subckt pair D G S B
X0 D G S B sg13_lv_nmos ad=1p pd=2u as=3p ps=4u w=5u l=0.4u pre_layout=0
X1 S G D B sg13_lv_nmos ad=3p pd=4u as=1p ps=2u w=5u l=0.4u pre_layout=0
X2 D G S B sg13_lv_nmos ad=1p pd=2u as=3p ps=4u w=5u l=1u pre_layout=0
X3 D S G B sg13_lv_nmos ad=1p pd=2u as=3p ps=4u w=5u l=0.4u pre_layout=0
X4 D S B rppd l=18.6u w=0.5u b=0
Cw0 D G 1.5e-15
.ends pair
"""


def merged_devices(text):
    lines, count = extraction.merge(text.splitlines(keepends=True))
    return [extraction.parse_device(line) for line in lines if line.startswith("Xm")], lines, count


def test_fingers_in_either_orientation_merge():
    devices, _, count = merged_devices(NETLIST)
    assert count == 3
    first = devices[0]
    assert first[1] == ["D", "G", "S", "B"] and first[3]["ng"] == "2"
    assert extraction.value(first[3]["w"]) == pytest.approx(10e-6)
    # the swapped finger's source area counts on the drain side
    assert extraction.value(first[3]["ad"]) == pytest.approx(2e-12)
    assert extraction.value(first[3]["as"]) == pytest.approx(6e-12)


def test_other_lengths_and_gates_stay_apart_and_the_rest_passes():
    devices, lines, _ = merged_devices(NETLIST)
    assert sorted(device[3]["l"] for device in devices) == ["0.4u", "0.4u", "1u"]
    assert any(line.startswith("X4 ") for line in lines) and any(line.startswith("Cw0 ") for line in lines)
    assert lines[-1].startswith(".ends")


@pytest.mark.parametrize("text", ["2.5q", "", "u"])
def test_garbled_number_fails(text):
    with pytest.raises(extraction.ExtractionError):
        extraction.value(text)


def test_transistor_without_geometry_fails():
    with pytest.raises(extraction.ExtractionError):
        extraction.merge(["X0 D G S B sg13_lv_nmos w=5u l=0.4u\n", ".ends\n"])


SCHEMATIC = """* pair, schematic
.subckt half D G S B
XM1 D G mid B sg13_lv_nmos w=5u l=0.4u ; unit
XM2 mid G S B sg13_lv_nmos w=5u l=1u
.ends half
.subckt pair D G S B
xleft D G S B half
.ends pair
"""


def test_merged_devices_take_their_schematic_paths(tmp_path):
    path = tmp_path / "pair.spice"
    path.write_text(SCHEMATIC)
    names = extraction.schematic_names(extraction.read_subcircuits([path]), "pair")
    extracted = ["X0 D G xleft_mid B sg13_lv_nmos ad=1p pd=2u as=3p ps=4u w=5u l=0.4u\n",
                 "X1 xleft_mid G S B sg13_lv_nmos ad=1p pd=2u as=3p ps=4u w=5u l=1u\n",
                 "X2 D D D B sg13_lv_nmos ad=1p pd=2u as=3p ps=4u w=5u l=1u\n", ".ends pair\n"]
    lines, _ = extraction.merge(extracted, names)
    assert [line.split()[0] for line in lines[:3]] == ["Xleft.xm1", "Xleft.xm2", "Xm2"]


def test_command_fails_on_a_missing_file(tmp_path):
    schematic = tmp_path / "pair.spice"
    schematic.write_text(SCHEMATIC)
    done = subprocess.run([sys.executable, "-m", "lizard_ohm.extraction", str(tmp_path / "none.spice"), str(tmp_path / "out.spice"),
                           "pair", str(schematic)], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 1 and not (tmp_path / "out.spice").exists()


def test_floating_conductor_folds_into_its_neighbours():
    lines = ["X0 A G VSS VSS sg13_lv_nmos ad=1p pd=2u as=1p ps=2u w=1u l=0.13u\n",
             "Cw0 A f1 2e-15\n", "Cw1 f1 B 2e-15\n", "Cw2 f1 VSS 4e-15\n", "Cw3 f2 f1 1e-15\n", "Cw4 A B 1e-15\n",
             "Rfloat0 f1 0 1e15\n", "Rfloat1 f2 0 1e15\n", ".ends pair\n"]
    folded, count = extraction.fold_floating(lines)
    caps = {}
    for line in folded:
        if line.startswith("C"):
            pair = frozenset(line.split()[1:3])
            caps[pair] = caps.get(pair, 0.0) + extraction.value(line.split()[3])
    assert count == 2 and not any(line.startswith("Rfloat") for line in folded)
    # f2 hangs on f1 alone and drops out, and f1's 2, 2 and 4 fF pair up in series over their sum
    assert caps[frozenset(("A", "B"))] == pytest.approx(1.5e-15)
    assert caps[frozenset(("A", "VSS"))] == pytest.approx(1e-15) and caps[frozenset(("B", "VSS"))] == pytest.approx(1e-15)
    assert folded[-1].startswith(".ends")


def test_gate_netlist_stands_in_for_an_instance(tmp_path):
    schematic = tmp_path / "top.spice"
    schematic.write_text(".subckt top A Y VDD VSS DVDD\nxlogic DVDD VSS A Y gates\nxload Y VDD VSS load\n.ends top\n")
    gates = tmp_path / "gates.spice"
    gates.write_text("* gates\n.subckt gates_cells VDD VSS A Y\nx1 Y A VDD VSS sg13g2_inv_1\nc_Y Y VSS 1e-15\n.ends\n")
    kit = tmp_path / "kit.spice"
    kit.write_text(".subckt sg13g2_inv_1 Y A VDD VSS\nXN0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u\n.ends\n"
                   ".subckt sg13g2_buf_1 X A VDD VSS\nXN0 X A VSS VSS sg13_lv_nmos w=0.74u l=0.13u\n.ends\n")
    extracted = [".subckt top A Y VDD VSS DVDD\n",
                 "X0 Y A VSS VSS sg13_lv_nmos ad=1p pd=2u as=1p ps=2u w=0.74u l=0.13u\n",
                 "X1 Y xlogic_inner DVDD DVDD sg13_lv_pmos ad=1p pd=2u as=1p ps=2u w=1u l=0.13u\n",
                 "X2 Y VDD VSS VSS sg13_lv_nmos ad=1p pd=2u as=1p ps=2u w=1u l=1u\n",
                 "Cw0 xlogic_inner Y 1e-15\n", "Cw1 Y VSS 2e-15\n", ".ends top\n"]
    subcircuits = extraction.read_subcircuits([schematic])
    lines = extraction.with_gates(extracted, subcircuits, "top", "xlogic", gates, kit)
    names = [line.split()[0] for line in lines]
    # A and DVDD are the logic's alone, so every device on them or on its inner nets leaves
    assert "X0" not in names and "X1" not in names and "X2" in names
    assert "Cw0" not in names and "Cw1" in names
    assert "xlogic DVDD VSS A Y gates_cells\n" in lines
    text = "".join(lines)
    assert ".subckt sg13g2_inv_1" in text and "sg13g2_buf_1" not in text
    assert text.index(".ends top") < text.index(".subckt gates_cells")


def test_resistors_take_the_schematic_name_of_their_nets(tmp_path):
    schematic = tmp_path / "leaf.spice"
    schematic.write_text(".subckt leaf OUT INN VDD VSS\nxota INN VDD VSS ota\nxrf OUT INN VSS rppd w=0.5u l=393.8u b=0\n.ends leaf\n"
                         ".subckt ota A VDD VSS\nXR3 VDD S3 VSS rppd w=1u l=15.4u b=0\nXM1 S3 A VSS VSS sg13_lv_nmos w=1u l=1u\n.ends ota\n")
    subcircuits = extraction.read_subcircuits([schematic])
    lines = ["X1 xota_s3 VDD VSS rppd l=15.4u w=0.5u b=0\n", "X2 VDD xota_s3 VSS rppd l=15.4u w=0.5u b=0\n",
             "X3 OUT net_1 VSS rppd l=197u w=0.5u b=0\n", "X4 net_1 INN VSS rppd l=197u w=0.5u b=0\n", ".ends leaf\n"]
    named, count = extraction.name_resistors(lines, extraction.resistor_names(subcircuits, "leaf"))
    # R3 drawn as two parallel halves takes its name twice, numbered; R_f in two series segments takes none
    assert [line.split()[0] for line in named[:4]] == ["Xota.xr3_0", "Xota.xr3_1", "X3", "X4"] and count == 2
