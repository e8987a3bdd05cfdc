"""Measurements of the model bench and the record, on signals with known answers."""

import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from lizard_ohm import measure, model

ROOT = Path(__file__).resolve().parent.parent
FREQ = np.logspace(1, 8, 351)


# small-signal measurements

def test_capacitance_of_a_known_capacitor():
    admittance = 1e-9 + 2j * np.pi * FREQ * 3.3e-12
    assert model.capacitance(FREQ, admittance, (1e5, 1e7), "test") == pytest.approx(3.3e-12, rel=1e-9)


def test_capacitance_refuses_an_inductive_admittance_and_an_empty_band():
    with pytest.raises(measure.MeasureError):
        model.capacitance(FREQ, -2j * np.pi * FREQ * 3.3e-12, (1e5, 1e7), "test")
    with pytest.raises(measure.MeasureError):
        model.capacitance(FREQ, 2j * np.pi * FREQ * 3.3e-12, (2e8, 3e8), "test")


def test_capacitance_refuses_a_value_that_is_not_finite():
    admittance = 2j * np.pi * FREQ * 3.3e-12
    admittance[200:] = np.nan
    with pytest.raises(measure.MeasureError):
        model.capacitance(FREQ, admittance, (1e6, 1e8), "test")


def test_single_pole_reads_dc_gain_and_gbw():
    s = 2j * np.pi * FREQ
    gain = 400 / (1 + s * 400 / (2 * np.pi * 70e6)) / (1 + s / (2 * np.pi * 700e6))
    dc_gain, gbw = model.single_pole(FREQ, gain)
    assert dc_gain == pytest.approx(400, rel=1e-3)
    assert gbw == pytest.approx(70e6, rel=0.02)


def test_single_pole_refuses_a_gain_without_slope():
    with pytest.raises(measure.MeasureError):
        model.single_pole(FREQ, np.full(len(FREQ), 0.5))
    with pytest.raises(measure.MeasureError):
        model.single_pole(FREQ, np.full(len(FREQ), np.nan))


def test_pi_admittance_splits_both_paths():
    admittance = 8.5e-9 + 1.2e-4 / (2j * np.pi * FREQ)
    assert model.pi_admittance(FREQ, admittance, (300, 3e3)) == pytest.approx((8.5e-9, 1.2e-4), rel=1e-9)


def test_pi_admittance_refuses_a_wrong_sign():
    with pytest.raises(measure.MeasureError):
        model.pi_admittance(FREQ, -8.5e-9 + 1.2e-4 / (2j * np.pi * FREQ), (300, 3e3))
    with pytest.raises(measure.MeasureError):
        model.pi_admittance(FREQ, 8.5e-9 - 1.2e-4 / (2j * np.pi * FREQ), (300, 3e3))


def test_bandwidth_error_either_way():
    assert model.bandwidth_error(1.5, 1.25) == pytest.approx(20)
    assert model.bandwidth_error(1.0, 1.25) == pytest.approx(20)
    assert model.bandwidth_error(1.25, 1.5) == pytest.approx(100 / 6)
    with pytest.raises(measure.MeasureError):
        model.bandwidth_error(1.0, 0.0)


# the channel's small-signal circuit, solved here, against what the extraction reads back

CIRCUIT = {"g_m1": 4.5e-3, "a0_csa": 1600.0, "c_in": 0.5e-12, "c_l": 2.9e-12, "c_int": 0.2e-12, "c_d": 10e-12,
           "c_f": 0.53e-12, "r_f": 200e3, "c_inn": 0.73e-12, "a0_diff": 420.0, "gbw": 70e6,
           "servo_a": 8.5e-9, "servo_b": 1.2e-4}


def channel_nodes(freq, circuit):
    """Node voltages of the model's circuit, 1 A into IN from a VCM held at zero, pore model on IN."""
    nodes = {name: np.zeros(len(freq), dtype=complex) for name in model.CHANNEL_NODES}
    for k, f in enumerate(freq):
        s = 2j * np.pi * f
        gain = circuit["a0_diff"] / (1 + s * circuit["a0_diff"] / (2 * np.pi * circuit["gbw"]))
        servo = circuit["servo_a"] + circuit["servo_b"] / s
        pore, c_int, c_d = 1e-10 + s * 1e-12, s * circuit["c_int"] + 1e-10, s * circuit["c_d"]
        feedback = 1 / circuit["r_f"] + s * circuit["c_f"]
        # unknowns IN, CSAOUT, INN; OUT = -gain * INN
        matrix = np.array([
            [-(pore + c_int + s * circuit["c_in"]), c_int + servo, 0],
            [-circuit["g_m1"] + c_int, -(circuit["g_m1"] / circuit["a0_csa"] + s * circuit["c_l"] + c_int + c_d), c_d],
            [0, c_d, -(c_d + feedback + s * circuit["c_inn"]) - gain * feedback]])
        v_in, v_csaout, v_inn = np.linalg.solve(matrix, [-1, 0, 0])
        for name, value in zip(model.CHANNEL_NODES, (-gain * v_inn, v_csaout, v_inn, v_in, 0)):
            nodes[name][k] = value
    return nodes


def test_small_signal_reads_back_a_known_circuit():
    nodes = channel_nodes(FREQ, CIRCUIT)
    passives = {name: CIRCUIT[name] for name in ("c_int", "c_d", "c_f", "r_f")}
    found = model.small_signal(FREQ, nodes, passives, CIRCUIT["g_m1"])
    for name in ("c_in", "c_l", "c_inn", "a0_csa", "a0_diff"):
        assert found[name] == pytest.approx(CIRCUIT[name], rel=0.01), name
    assert found["gbw"] == pytest.approx(CIRCUIT["gbw"], rel=0.02)
    servo = model.pi_admittance(FREQ, model.servo_admittance(FREQ, nodes, CIRCUIT["c_int"], found["c_in"]),
                                model.SERVO_BAND)
    assert servo == pytest.approx((CIRCUIT["servo_a"], CIRCUIT["servo_b"]), rel=0.01)


def test_small_signal_catches_a_wrong_coupling_capacitor():
    nodes = channel_nodes(FREQ, CIRCUIT)
    passives = {"c_int": CIRCUIT["c_int"], "c_d": 2 * CIRCUIT["c_d"], "c_f": CIRCUIT["c_f"], "r_f": CIRCUIT["r_f"]}
    with pytest.raises(measure.MeasureError):
        model.small_signal(FREQ, nodes, passives, CIRCUIT["g_m1"])


def test_small_signal_moves_with_the_transconductance():
    nodes = channel_nodes(FREQ, CIRCUIT)
    passives = {name: CIRCUIT[name] for name in ("c_int", "c_d", "c_f", "r_f")}
    found = model.small_signal(FREQ, nodes, passives, 2 * CIRCUIT["g_m1"])
    assert found["c_l"] > 2 * CIRCUIT["c_l"]


# noise

def test_fit_densities_recovers_weights():
    freq = np.logspace(2.5, 6, 36)
    shapes = {"white": np.ones_like(freq), "flicker": 1 / freq, "rising": freq ** 2}
    target = 3e-3 * shapes["white"] + 2.0 * shapes["flicker"] + 1e-14 * shapes["rising"]
    weights, misfit = model.fit_densities(freq, target, shapes)
    assert weights == pytest.approx({"white": 3e-3, "flicker": 2.0, "rising": 1e-14}, rel=1e-6)
    assert misfit < 1e-6


def test_fit_densities_refuses_a_negative_target():
    freq = np.logspace(2.5, 6, 36)
    with pytest.raises(measure.MeasureError):
        model.fit_densities(freq, -np.ones_like(freq), {"white": np.ones_like(freq)})


def write_raw(path, names, rows):
    lines = ["Title: test", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    lines += [f"\t{k}\t{name}\tvoltage-density" for k, name in enumerate(names)]
    lines.append("Values:")
    for point, row in enumerate(rows):
        lines.append(f" {point}\t{row[0]:.9e}")
        lines += [f"\t{value:.9e}" for value in row[1:]]
    path.write_text("\n".join(lines) + "\n")


def test_read_raw_and_block_spectra(tmp_path):
    names = ["frequency", "onoise_spectrum", "onoise_n.xchannel.xsplit.xcore.xota.xm1a.nsg13_lv_nmos",
             "onoise_n.xchannel.xsplit.xcore.xota.xm1a.nsg13_lv_nmos_flicker",
             "onoise_n.xchannel.xsplit.xdiff.xm1.nsg13_lv_nmos", "onoise_n.xchannel.xsplit.xrf.nr1",
             "onoise_n.xchannel.xsplit.xrf.nr1_body 1/f noise"]
    rows = [[1e3, 5.0, 3.0, 2.9, 4.0, 1.0, 0.5], [1e4, 6.0, 1.0, 0.9, 2.0, 1.0, 0.1]]
    write_raw(tmp_path / "noise.raw", names, rows)
    read_names, values = model.read_raw(tmp_path / "noise.raw")
    assert read_names == names
    blocks = model.block_spectra(read_names, values, {"xota": "csa", "xdiff": "differentiator", "xrf": "resistor"})
    assert blocks["csa"] == pytest.approx([9.0, 1.0])
    assert blocks["differentiator"] == pytest.approx([16.0, 4.0])
    assert blocks["resistor"] == pytest.approx([1.0, 1.0])
    assert blocks["other"] == pytest.approx([0.0, 0.0])


def test_read_raw_refuses_a_garbled_file(tmp_path):
    write_raw(tmp_path / "noise.raw", ["frequency", "onoise_spectrum"], [[1e3, 5.0], [1e4, 6.0]])
    text = (tmp_path / "noise.raw").read_text().replace("6.000000000e+00", "six")
    (tmp_path / "noise.raw").write_text(text)
    with pytest.raises(measure.MeasureError):
        model.read_raw(tmp_path / "noise.raw")
    with pytest.raises(measure.MeasureError):
        model.read_raw(tmp_path / "missing.raw")


# netlists and printed values

NETLIST = """.subckt csa_core VDD VSS IN CSAOUT DRIVE SENSE VCM IB_CSA IB_SERVO RST BOOST PD PDB
X16 xota_tail_gate VSS cap_cmim l=45u w=45u
X862 CSAOUT IN cap_cmim l=11.49u w=11.49u
X875 xservo_hold_plate VSS cap_cmim l=63u w=63u
X1477 net_165 xservo_hold_plate VSS rhigh l=6.55u w=0.5u b=0
Cw12 CSAOUT IN 1.08852e-15
.ends csa_core
"""


def test_find_elements_by_nets():
    assert model.find_elements(NETLIST, "cap_cmim", r"^csaout$", r"^in$") == ["l=11.49u w=11.49u"]
    assert model.find_elements(NETLIST, "cap_cmim", r"(^|[._])hold_plate$", r"^vss$") == ["l=63u w=63u"]
    assert model.find_elements(NETLIST, "cap_cmim", r"^in$", r"^vss$") == []
    assert model.find_elements(NETLIST, "rhigh", r"^net_165$", r"hold_plate$") == ["l=6.55u w=0.5u b=0"]


def test_channel_body_brings_the_differentiator_only_where_the_netlist_has_none(tmp_path):
    schematic = tmp_path / "cells.spice"
    schematic.write_text(NETLIST)
    body = model.channel_body(schematic)
    assert ".subckt differentiator " in body and ".include" not in body
    assert len(model.find_elements(body, "cap_cmim", r"^csaout$", r"^inn$")) == 2
    extracted = tmp_path / "extracted.spice"
    extracted.write_text(NETLIST + ".subckt differentiator VDD VSS CSAOUT OUT DRIVE VCM IBN PD PDB\n.ends\n")
    assert ".subckt differentiator " not in model.channel_body(extracted)


def test_read_values(tmp_path):
    (tmp_path / "values.txt").write_text("r_f = 2.0011697473e+05\nc_int = 1.9986855000e-13\n")
    assert model.read_values(tmp_path / "values.txt", ["r_f", "c_int"]) == {"r_f": 2.0011697473e5,
                                                                          "c_int": 1.9986855e-13}
    with pytest.raises(measure.MeasureError):
        model.read_values(tmp_path / "values.txt", ["r_f", "c_d"])
    (tmp_path / "values.txt").write_text("r_f = nan\n")
    with pytest.raises(measure.MeasureError):
        model.read_values(tmp_path / "values.txt", ["r_f"])
    (tmp_path / "values.txt").write_text("r_f = two hundred k\n")
    with pytest.raises(measure.MeasureError):
        model.read_values(tmp_path / "values.txt", ["r_f"])


# event detection

def step_record(edges, amplitude=5e-3, tau=32e-6, noise=0.0, length=2e-3):
    """OUT for steps at edges (time, direction): each a jump that decays through the high-pass."""
    time = np.arange(0, length, 0.1e-6)
    out = np.zeros_like(time)
    for t_edge, direction in edges:
        after = time >= t_edge
        out[after] += direction * amplitude * np.exp(-(time[after] - t_edge) / tau)
    out += noise * np.random.default_rng(1).standard_normal(len(time))
    return time, out + 0.65


EDGES = [(100e-6, +1), (130e-6, -1), (400e-6, +1), (900e-6, -1), (1.2e-3, +1), (1.225e-3, -1)]


def test_detect_steps_finds_each_edge_and_its_sense():
    time, out = step_record(EDGES, noise=0.3e-3)
    found = model.detect_steps(time, out, 2.5e-3, 2e-6)
    assert [sense for _, sense in found] == [sense for _, sense in EDGES]
    assert [t for t, _ in found] == pytest.approx([t for t, _ in EDGES], abs=0.2e-6)


def test_detect_steps_sees_an_inverted_record():
    time, out = step_record(EDGES)
    found = model.detect_steps(time, 1.3 - out, 2.5e-3, 2e-6)
    pairs, missed, false = model.match_steps(found, EDGES, 5e-6)
    assert (len(pairs), missed, false) == (0, 6, 6)


def test_detect_steps_ignores_steps_under_threshold():
    time, out = step_record(EDGES, amplitude=2e-3)
    assert model.detect_steps(time, out, 2.5e-3, 2e-6) == []


def test_detect_steps_refuses_garbled_records():
    time, out = step_record(EDGES)
    out[10] = np.nan
    with pytest.raises(measure.MeasureError):
        model.detect_steps(time, out, 2.5e-3, 2e-6)
    with pytest.raises(measure.MeasureError):
        model.detect_steps(time[::-1], out, 2.5e-3, 2e-6)
    with pytest.raises(measure.MeasureError):
        model.detect_steps(time, out[:-1], 2.5e-3, 2e-6)


def test_match_steps_counts_misses_and_false_steps():
    found = [(100.5e-6, +1), (131e-6, +1), (400.2e-6, +1), (2e-3, -1)]
    pairs, missed, false = model.match_steps(found, EDGES[:3], 5e-6)
    assert [applied for applied, _ in pairs] == [EDGES[0], EDGES[2]]
    assert (missed, false) == (1, 2)


def test_step_figures_on_a_known_record():
    events = [(100e-6, 130e-6), (400e-6, 900e-6)]
    edges = [(t_on, +1) for t_on, _ in events] + [(t_off, -1) for _, t_off in events]
    time, out = step_record(edges, amplitude=model.STEP * model.Z_T * 1.02, tau=1.0)
    figures = model.step_figures(time, out, events)
    assert (figures["steps_applied"], figures["steps_found"], figures["steps_missed"], figures["false_steps"]) \
        == (4, 4, 0, 0)
    for name in ("amplitude_error_mean_pct", "amplitude_error_rms_pct", "amplitude_error_max_pct"):
        assert figures[name] == pytest.approx(2, abs=0.01), name


def test_step_figures_read_a_small_step_as_small():
    events = [(100e-6, 130e-6), (400e-6, 900e-6)]
    edges = [(t_on, +1) for t_on, _ in events] + [(t_off, -1) for _, t_off in events]
    time, out = step_record(edges, amplitude=model.STEP * model.Z_T * 0.6, tau=1.0)
    figures = model.step_figures(time, out, events)
    assert figures["steps_found"] == 4
    assert figures["amplitude_error_mean_pct"] == pytest.approx(-40, abs=0.01)


def test_step_figures_fail_when_nothing_is_found():
    time, out = step_record([(100e-6, +1), (130e-6, -1)], amplitude=1e-3)
    with pytest.raises(measure.MeasureError):
        model.step_figures(time, out, [(100e-6, 130e-6)])


def test_translocation_events_repeat_and_keep_their_floor():
    events = model.translocation_events()
    assert events == model.translocation_events()
    assert len(events) > 20
    assert all(t_off - t_on >= model.SHORTEST_DWELL * (1 - 1e-9) for t_on, t_off in events)
    gaps = [later[0] - earlier[1] for earlier, later in zip(events, events[1:])]
    assert min(gaps) >= model.SHORTEST_DWELL * (1 - 1e-9) and events[-1][1] < model.RECORD_LENGTH


# the compiled model at nominal parameters

NOMINAL = {"g_m1": 1.0, "a0_csa": 1e6, "c_in": 0.0, "c_l": 0.0, "c_int": 200e-15, "c_d": 10e-12, "r_f": 200e3,
           "c_f": 530e-15, "c_inn": 0.0, "a0_diff": 1e6, "gbw": 1e12, "g_p": 10e-6, "g_i": 60e-9,
           "c_s": 6e-12, "n_att": 1000, "e_n1": 0.0, "e_f1": 0.0, "e_n2": 0.0, "e_f2": 0.0, "e_n3": 0.0,
           "e_f3": 0.0, "i_n": 0.0, "i_f": 0.0}


@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    for tool in ("openvaf", "ngspice"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")
    subprocess.run(["openvaf", str(ROOT / "model/lizard_ohm.va"), "-o", str(folder / "lizard_ohm.osdi")],
                   check=True, capture_output=True)
    return folder


def run_model(folder, deck):
    (folder / "test.sp").write_text(deck.replace(str(model.OSDI), str(folder / "lizard_ohm.osdi")))
    subprocess.run(["ngspice", "-b", "test.sp"], cwd=folder, capture_output=True, check=True)


def ideal_channel(freq, w1, wz):
    """The plan's response with ideal amplifiers: Z_T, the servo's high-pass and the pole of R_f C_f."""
    s = 2j * np.pi * freq
    return 10e6 * s ** 2 / (s ** 2 + w1 * s + w1 * wz) / (1 + s * 200e3 * 530e-15)


@pytest.mark.parametrize("boost", [False, True])
def test_model_has_the_plans_response_in_both_gears(compiled, boost):
    # w1 = G_p / (N C_int) at 2 pi 8 kHz, wz = w1 / 3 through wz = g_i g_hold / (G_p C_s), and the
    # boost resistor that multiplies w1 by K as the integral branch multiplies wz by K
    w1, k = 2 * math.pi * 8e3, 10
    g_p = w1 * NOMINAL["n_att"] * NOMINAL["c_int"]
    parameters = NOMINAL | {"g_p": g_p, "g_hold": w1 / 3 * g_p * NOMINAL["c_s"] / NOMINAL["g_i"], "k_boost": k,
                            "r_b": (k - 1) / (k ** 2 * w1 / 3 * NOMINAL["c_s"]), "r_switch": 1.0}
    deck = model.model_deck(parameters, "test", ["ac dec 20 100 10meg", "let zt = v(out) - v(vcm)", "set wr_singlescale", "wrdata ac.txt zt"],
                            27.0, boost=boost)
    run_model(compiled, deck)
    freq, real, imag = measure.read_table(compiled / "ac.txt", 3).T
    gear = k if boost else 1
    expected = ideal_channel(freq, gear * w1, gear * w1 / 3)
    assert np.abs(real + 1j * imag) == pytest.approx(np.abs(expected), rel=0.02)
    if not boost:
        figures = model.response_figures(freq, real + 1j * imag)
        assert figures["zt_mohm"] == pytest.approx(10.0, rel=0.01)
        assert figures["bw_mhz"] == pytest.approx(1 / (2 * math.pi * 200e3 * 530e-15) / 1e6, rel=0.02)
        # |s^2 / (s^2 + w1 s + w1 wz)|^2 = 1/2 at x^4 - x^2 / 3 - 1/9 = 0, x = w / w1, so x = 0.73
        assert figures["hp_khz"] == pytest.approx(8 * math.sqrt((1 + math.sqrt(5)) / 6), rel=0.02)


def test_model_feedback_resistor_noise(compiled):
    run_model(compiled, model.model_deck(NOMINAL | {"g_hold": 1e-6}, "test", [
        "noise v(out) ipore lin 1 300k 300k 1", "setplot noise1", "set wr_singlescale",
        "wrdata noise.txt onoise_nchannel"], 27.0))
    lines = (compiled / "noise.txt").read_text().split()
    resistor = math.sqrt(4 * 1.380649e-23 * 300.15 * 200e3) / abs(1 + 2j * math.pi * 300e3 * 200e3 * 530e-15)
    assert float(lines[1]) == pytest.approx(resistor, rel=0.03)


def test_noise_current_has_its_density():
    freq = np.logspace(1, 7, 61)
    time, current = model.noise_current(freq, np.full(len(freq), 10e-15), 20e-3, 100e-9, 5)
    assert time[1] - time[0] == pytest.approx(100e-9)
    assert model.band_rms(current, 100e-9, (1e3, 100e3)) == pytest.approx(10e-15 * math.sqrt(99e3), rel=0.03)
    rising = model.noise_current(freq, 10e-15 * freq / 1e5, 20e-3, 100e-9, 5)[1]
    assert model.band_rms(rising, 100e-9, (1e5, 1e6)) > 5 * model.band_rms(rising, 100e-9, (1e3, 1e5))


def test_noise_current_repeats_and_refuses_a_negative_density():
    freq = np.logspace(1, 7, 61)
    first = model.noise_current(freq, np.full(len(freq), 1e-15), 1e-3, 100e-9, 5)[1]
    assert np.array_equal(first, model.noise_current(freq, np.full(len(freq), 1e-15), 1e-3, 100e-9, 5)[1])
    with pytest.raises(measure.MeasureError):
        model.noise_current(freq, np.full(len(freq), -1e-15), 1e-3, 100e-9, 5)


def test_band_rms_of_a_tone():
    time = np.arange(0, 1e-3, 1e-7)
    tone = 2e-3 * np.sin(2 * np.pi * 20e3 * time)
    assert model.band_rms(tone, 1e-7, (10e3, 30e3)) == pytest.approx(2e-3 / math.sqrt(2), rel=1e-6)
    assert model.band_rms(tone, 1e-7, (30e3, 100e3)) == pytest.approx(0, abs=1e-12)
    with pytest.raises(measure.MeasureError):
        model.band_rms(np.full(10, np.nan), 1e-7, (10e3, 30e3))


def test_header_temperature(tmp_path):
    (tmp_path / "header.spice").write_text("* ss_hot\n.option seed=1\n.temp 70\n.param vdd=1.14\n")
    assert model.header_temperature(tmp_path / "header.spice") == 70
    (tmp_path / "header.spice").write_text("* ss_hot\n.param vdd=1.14\n")
    with pytest.raises(measure.MeasureError):
        model.header_temperature(tmp_path / "header.spice")
