import math

import numpy as np
import pytest

from lizard_ohm import measure


def grid(low, high, per_decade=20):
    return np.logspace(math.log10(low), math.log10(high), int(per_decade * math.log10(high / low)) + 1)


# noise integration

def test_white_noise_integrates_to_density_times_root_band():
    freq = grid(100, 1e6)
    rms = measure.noise_rms(freq, np.full_like(freq, 50e-9), 1e3, 100e3)
    assert rms == pytest.approx(50e-9 * math.sqrt(99e3), rel=1e-9)


def test_flicker_noise_integrates_to_log_of_band():
    freq = grid(10, 1e6, 7)
    rms = measure.noise_rms(freq, 1e-6 / np.sqrt(freq), 1e3, 100e3)
    assert rms == pytest.approx(1e-6 * math.sqrt(math.log(100)), rel=1e-9)


def test_rising_noise_integrates_to_cube():
    freq = grid(10, 1e6, 3)
    rms = measure.noise_rms(freq, 1e-12 * freq, 1e3, 100e3)
    assert rms == pytest.approx(1e-12 * math.sqrt((1e15 - 1e9) / 3), rel=1e-9)


def test_band_edges_between_points_are_honoured():
    freq = np.array([500.0, 2e3, 50e3, 200e3])
    rms = measure.noise_rms(freq, np.full(4, 1.0), 1e3, 100e3)
    assert rms == pytest.approx(math.sqrt(99e3))


def test_band_outside_spectrum_fails():
    freq = grid(2e3, 1e6)
    with pytest.raises(measure.MeasureError):
        measure.noise_rms(freq, np.ones_like(freq), 1e3, 100e3)


def test_non_positive_density_fails():
    freq = grid(100, 1e6)
    density = np.ones_like(freq)
    density[5] = 0
    with pytest.raises(measure.MeasureError):
        measure.noise_rms(freq, density, 1e3, 100e3)


# corners of a band-pass response

def band_pass(freq, low, high, gain=10e6, poles=1):
    s = 1j * freq
    return np.abs(gain * (s / low) / (1 + s / low) / (1 + s / high) ** poles)


def test_one_pole_corners():
    freq = grid(10, 1e8, 200)
    low, high, middle = measure.corners(freq, band_pass(freq, 4e3, 1.5e6), 100e3)
    assert low == pytest.approx(4e3, rel=0.01)
    assert high == pytest.approx(1.5e6, rel=0.01)
    assert middle == pytest.approx(10e6, rel=0.01)


def test_two_pole_upper_corner():
    freq = grid(10, 1e8, 200)
    _, high, _ = measure.corners(freq, band_pass(freq, 4e3, 2e6, poles=2), 100e3)
    assert high == pytest.approx(2e6 * math.sqrt(math.sqrt(2) - 1), rel=0.01)


def test_corners_keep_their_sides():
    freq = grid(10, 1e8, 200)
    low, high, _ = measure.corners(freq, band_pass(freq, 2e3, 8e6), 100e3)
    assert low < 100e3 < high
    assert low == pytest.approx(2e3, rel=0.02) and high == pytest.approx(8e6, rel=0.02)


def test_missing_corner_is_none():
    freq = grid(10, 1e6, 50)
    low, high, _ = measure.corners(freq, band_pass(freq, 4e3, 10e6), 100e3)
    assert low == pytest.approx(4e3, rel=0.01)
    assert high is None


# phase margin

def test_single_integrator_has_ninety_degrees():
    freq = grid(1, 1e8)
    margin, crossing = measure.phase_margin(freq, 1e5 / (1j * freq))
    assert margin == pytest.approx(90, abs=0.1)
    assert crossing == pytest.approx(1e5, rel=0.01)


def test_integrator_with_pole_has_textbook_margin():
    freq = grid(1, 1e8, 100)
    loop = 2e5 / (1j * freq) / (1 + 1j * freq / 1e5)
    margin, crossing = measure.phase_margin(freq, loop)
    # |T| = 1 where x^2 (1 + x^2) = 4 with x = f / 100 kHz
    x = math.sqrt((math.sqrt(17) - 1) / 2)
    assert crossing == pytest.approx(1e5 * x, rel=0.01)
    assert margin == pytest.approx(90 - math.degrees(math.atan(x)), abs=0.3)


def test_pi_loop_margin():
    # (w1/s)(1 + wz/s) with wz = w1/3 crosses near 1.05 w1 with about 72 degrees
    freq = grid(10, 1e7, 200)
    s = 1j * freq
    loop = (5.5e3 / s) * (1 + (5.5e3 / 3) / s)
    margin, crossing = measure.phase_margin(freq, loop)
    x = crossing / 5.5e3
    assert abs(loop[np.argmin(abs(freq - crossing))]) == pytest.approx(1, rel=0.02)
    assert margin == pytest.approx(90 - math.degrees(math.atan(1 / (3 * x))), abs=0.3)
    assert 65 < margin < 80


def two_crossings(first_phase, second_phase):
    """A gain that falls through unity at 1 kHz and again at 1 MHz, with a set phase at each."""
    freq = grid(10, 1e8, 50)
    level = np.where(freq < 3e4, 1e3 / freq, np.where(freq < 1e5, 0.5 * freq / 3e4, 1e6 / freq))
    phase = np.where(freq < 3e4, first_phase, second_phase)
    return freq, level * np.exp(1j * np.radians(phase))


def test_worst_of_two_crossings_in_both_orders():
    freq, loop = two_crossings(-100, -150)
    assert measure.phase_margin(freq, loop) == pytest.approx((30, 1e6), rel=0.01)
    freq, loop = two_crossings(-150, -100)
    assert measure.phase_margin(freq, loop) == pytest.approx((30, 1e3), rel=0.01)


def test_loop_that_never_crosses_fails():
    freq = grid(10, 1e6)
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(freq, 1e9 / (1j * freq))


def test_tian_recovers_loop_with_loaded_driver():
    # an amplifier -A driving through Z_out into a load Z_load that it senses
    freq = grid(1e3, 1e9)
    s = 2j * math.pi * freq
    gain = 1e3 / (1 + s / (2 * math.pi * 1e4))
    z_out = 5e3 + 0 * s
    z_load = 1 / (s * 1e-12) + 2e3
    # voltage injection: current flows v_load / z_load through the driver
    v_load = 1.0 + 0 * s
    v_driver = -gain * v_load - v_load / z_load * z_out
    # unit current into the break: the driver side takes (1 + A) v / z_out, the load v / z_load
    node = 1 / ((1 + gain) / z_out + 1 / z_load)
    i_vinj = (1 + gain) * node / z_out
    loop = measure.tian_loop_gain(v_driver, v_load, i_vinj)
    assert np.allclose(loop, gain * z_load / (z_load + z_out), rtol=1e-9)


# settling and steps

def test_settling_error_takes_the_largest_in_window():
    time = np.linspace(0, 100e-6, 1001)
    signal = 0.6 + 1e-3 * np.exp(-time / 10e-6)
    error = measure.settling_error(time, signal, np.full_like(time, 0.6), 50e-6, 60e-6, 10e6)
    assert error == pytest.approx(1e-3 * math.exp(-5) / 10e6, rel=1e-3)


def test_settling_error_sign_does_not_matter():
    time = np.linspace(0, 100e-6, 1001)
    up = measure.settling_error(time, 0.6 + 2e-4 + 0 * time, 0.6 + 0 * time, 50e-6, 60e-6, 10e6)
    down = measure.settling_error(time, 0.6 - 2e-4 + 0 * time, 0.6 + 0 * time, 50e-6, 60e-6, 10e6)
    assert up == pytest.approx(20e-12) and down == pytest.approx(20e-12)


def test_settling_window_outside_run_fails():
    time = np.linspace(0, 40e-6, 101)
    with pytest.raises(measure.MeasureError):
        measure.settling_error(time, time, time, 50e-6, 60e-6, 1)


def clock(time, period=1e-6, high=1.2):
    """A square clock with 2 ns edges, rising at 0.5 us and every period after"""
    phase = (time - 0.5e-6) % period
    return high * np.clip(np.minimum(phase, period / 2 + 2e-9 - phase) / 2e-9, 0, 1)


def test_crossings_find_both_edges_of_a_clock():
    time = np.linspace(0, 4e-6, 40001)
    edges = measure.crossings(time, clock(time), 0.6, 1e-6, 3.2e-6)
    assert edges == pytest.approx([1.001e-6, 1.501e-6, 2.001e-6, 2.501e-6, 3.001e-6], abs=1e-10)


def test_crossings_outside_the_window_are_left_out():
    time = np.linspace(0, 4e-6, 40001)
    assert len(measure.crossings(time, clock(time), 0.6, 0.1e-6, 0.4e-6)) == 0


def test_error_before_edges_misses_the_spike_after_each_edge():
    time = np.linspace(0, 4e-6, 40001)
    edges = measure.crossings(time, clock(time), 0.6, 1e-6, 3.9e-6)
    # 5 pA-equivalent of settling error, and a 30 pA-equivalent spike in the 50 ns after each edge
    since = np.min(np.where(time[:, None] >= edges, time[:, None] - edges, np.inf), axis=1)
    out = 0.6 + 5e-5 + np.where(since < 50e-9, 3e-4, 0.0)
    quiet = measure.error_before_edges(time, out, 0.6, edges, 10e-9, 10e6)
    whole = measure.settling_error(time, out, np.full_like(time, 0.6), 1e-6, 3.9e-6, 10e6)
    assert quiet == pytest.approx(5e-12) and whole == pytest.approx(35e-12)


def test_error_before_edges_takes_the_worst_in_both_orders():
    time = np.linspace(0, 4e-6, 4001)
    rising = 0.6 + 1e-4 * time / 4e-6
    falling = 0.6 + 1e-4 * (1 - time / 4e-6)
    edges = [1e-6, 3e-6]
    assert measure.error_before_edges(time, rising, 0.6, edges, 0, 1) == pytest.approx(0.75e-4)
    assert measure.error_before_edges(time, falling, 0.6, edges, 0, 1) == pytest.approx(0.75e-4)


def test_error_before_edges_without_edges_fails():
    time = np.linspace(0, 4e-6, 401)
    with pytest.raises(measure.MeasureError):
        measure.error_before_edges(time, time, 0, [], 10e-9, 1)
    with pytest.raises(measure.MeasureError):
        measure.error_before_edges(time, time, 0, [5e-6], 10e-9, 1)


def test_step_size_removes_droop_and_keeps_sign():
    time = np.linspace(0, 40e-6, 4001)
    tau = 40e-6
    for size in (5e-3, -5e-3):
        signal = np.where(time >= 20e-6, size * np.exp(-(time - 20e-6) / tau), 0.0) + 0.6
        assert measure.step_size(time, signal, 20e-6) == pytest.approx(size, rel=0.002)


def test_step_size_does_not_depend_on_where_the_points_cluster():
    # a line with a 1 us clock ripple, sampled evenly or with the points crowded at the ripple's peaks
    even = np.linspace(0, 40e-6, 8001)
    at_peaks = (np.arange(0, 40) * 1e-6)[:, None] + np.linspace(0, 20e-9, 40)[None, :]
    crowded = np.unique(np.concatenate((np.linspace(0, 40e-6, 801), at_peaks.ravel())))

    def signal(time):
        ripple = np.where((time % 1e-6) < 20e-9, 1e-3, 0.0)
        return 0.6 + np.where(time >= 20.5e-6, 5e-3, 0.0) + ripple

    reference = measure.step_size(even, signal(even), 20.5e-6)
    assert measure.step_size(crowded, signal(crowded), 20.5e-6) == pytest.approx(reference, rel=0.01)


def test_window_mean_of_a_ramp_is_its_midpoint():
    time = np.linspace(0, 10e-6, 37)
    assert measure.window_mean(time, 3 + 2e5 * time, 2.5e-6, 7.5e-6) == pytest.approx(3 + 2e5 * 5e-6)


def test_window_mean_sees_a_step_by_its_share():
    time = np.linspace(0, 10e-6, 1001)
    assert measure.window_mean(time, np.where(time < 4e-6, -1.0, 2.0), 2e-6, 8e-6) == pytest.approx(1.0, abs=0.01)


def test_window_mean_outside_run_fails():
    with pytest.raises(measure.MeasureError):
        measure.window_mean(np.linspace(0, 1, 11), np.zeros(11), 0.5, 1.5)


# noise by block

SUMMARY = """inoise_total = 4.4e-12
onoise_total = 5.0e-05
onoise_total_n.xchannel.xsplit.xcore.xota.xm1b.nsg13_lv_nmos = 3.0e-05
onoise_total_n.xchannel.xsplit.xcore.xota.xm1b.nsg13_lv_nmos_flicker = 2.9e-05
onoise_total_n.xchannel.xsplit.xcore.xota.xm1b.nsg13_lv_nmos_idid = 0.5e-05
onoise_total_n.xchannel.xsplit.xcore.xota.xm3a.nsg13_lv_pmos = 4.0e-05
onoise_total_n.xchannel.xsplit.xrf.nr1 = 2.0e-05
onoise_total_n.xchannel.xsplit.xrf.nr1_body thermal noise = 2.0e-05
onoise_total_rpore = 1.0e-05
onoise_total_rpore_thermal = 1.0e-05
"""


def test_device_totals_drop_their_parts(tmp_path):
    path = tmp_path / "noise_devices.txt"
    path.write_text(SUMMARY)
    totals = measure.device_noise_totals(path)
    assert sorted(totals) == ["n.xchannel.xsplit.xcore.xota.xm1b.nsg13_lv_nmos", "n.xchannel.xsplit.xcore.xota.xm3a.nsg13_lv_pmos",
                              "n.xchannel.xsplit.xrf.nr1", "rpore"]


def test_blocks_add_as_powers(tmp_path):
    path = tmp_path / "noise_devices.txt"
    path.write_text(SUMMARY)
    shares = measure.noise_by_block(measure.device_noise_totals(path), {"xota": "csa", "xrf": "feedback", "xservo": "servo"})
    assert shares["csa"] == pytest.approx(5e-5)
    assert shares["feedback"] == pytest.approx(2e-5)
    assert shares["servo"] == 0 and shares["other"] == pytest.approx(1e-5)


@pytest.mark.parametrize("text", ["", "onoise_total = 1e-5\n", "onoise_total_rpore = x\n"])
def test_summary_without_devices_fails(tmp_path, text):
    path = tmp_path / "noise_devices.txt"
    path.write_text(text)
    with pytest.raises(measure.MeasureError):
        measure.device_noise_totals(path)


# reading results

def test_row_reads_numbers(tmp_path):
    path = tmp_path / "timing.txt"
    path.write_text("1e-05 1.75e-05 5.15e-05\n")
    assert list(measure.read_table_row(path, 3)) == [1e-05, 1.75e-05, 5.15e-05]


@pytest.mark.parametrize("text", ["", "1 2\n", "1 2 3\n4 5 6\n", "1 x 3\n", "1 inf 3\n"])
def test_garbled_row_fails(tmp_path, text):
    path = tmp_path / "timing.txt"
    path.write_text(text)
    with pytest.raises(measure.MeasureError):
        measure.read_table_row(path, 3)


def test_table_reads_columns(tmp_path):
    path = tmp_path / "a.txt"
    path.write_text(" 1.0e3  2.0e-9\n 2.0e3  3.0e-9\n")
    assert measure.read_table(path, 2).shape == (2, 2)


def test_a_repeated_row_is_dropped_and_a_repeated_time_with_new_values_is_kept(tmp_path):
    path = tmp_path / "a.txt"
    path.write_text("1 5\n2 6\n2 6\n2 6\n3 7\n3 8\n")
    table = measure.read_table(path, 2)
    assert table.tolist() == [[1, 5], [2, 6], [3, 7], [3, 8]]
    with pytest.raises(measure.MeasureError):
        measure.settling_error(table[:, 0], table[:, 1], table[:, 1], 1, 3, 1)


@pytest.mark.parametrize("text", ["", "1 2\n", "1 2\n3\n", "1 2\n3 nan\n", "1 2\n3 x\n"])
def test_garbled_table_fails(tmp_path, text):
    path = tmp_path / "a.txt"
    path.write_text(text)
    with pytest.raises(measure.MeasureError):
        measure.read_table(path, 2)


def test_missing_table_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_table(tmp_path / "none.txt", 2)


def test_tian_at_a_gate_is_the_voltage_ratio():
    freq = grid(1e3, 1e6)
    v_driver = -50 / (1 + 1j * freq / 1e4)
    assert np.allclose(measure.tian_loop_gain(v_driver, np.ones_like(freq), np.ones_like(freq)), -v_driver)


# servo range

def clipped_sweep(sink, source):
    current = np.linspace(-10e-9, 10e-9, 401)
    deviation = np.where(current > source, (current - source) * 1e8, np.where(current < -sink, (current + sink) * 1e8, 1e-4))
    return current, deviation


def test_range_finds_each_side():
    current, deviation = clipped_sweep(3.2e-9, 4.5e-9)
    below, above = measure.following_range(current, deviation, 0.05)
    assert below == pytest.approx(3.2e-9 + 0.5e-9, rel=0.01)
    assert above == pytest.approx(4.5e-9 + 0.5e-9, rel=0.01)


def test_range_sides_do_not_swap():
    current, deviation = clipped_sweep(4.5e-9, 3.2e-9)
    below, above = measure.following_range(current, deviation, 0.05)
    assert below > above


def test_range_to_sweep_end_is_a_bound():
    current = np.linspace(-5e-9, 5e-9, 101)
    assert measure.following_range(current, np.zeros_like(current), 0.05) == pytest.approx((5e-9, 5e-9))


def test_range_fails_when_nothing_follows():
    current = np.linspace(-5e-9, 5e-9, 101)
    with pytest.raises(measure.MeasureError):
        measure.following_range(current, np.ones_like(current), 0.05)


def test_operating_point_from_the_transient_fallback_is_refused():
    measure.settled_operating_point("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n", "run.log")
    with pytest.raises(measure.MeasureError, match="run.log"):
        measure.settled_operating_point("Warning: source stepping failed\nNote: Transient op started\n", "run.log")


@pytest.mark.parametrize("sign", [1, -1])
def test_deviation_after_an_edge_removes_drift(sign):
    # a kick of 3 mV decaying in 2 us, leaving 0.5 mV, on a drift of 1 mV per 10 us
    time = np.linspace(0, 60e-6, 6001)
    after = np.clip(time - 30e-6, 0, None)
    kick = np.where(time >= 30e-6, 3e-3 * np.exp(-after / 2e-6) + 0.5e-3 * (1 - np.exp(-after / 2e-6)), 0)
    signal = 0.6 + 100 * time + sign * kick
    peak, settled = measure.deviation_after(time, signal, 30e-6, before=(-5e-6, -0.1e-6), after=(0, 20e-6))
    assert peak == pytest.approx(3e-3, rel=0.01)
    assert settled == pytest.approx(sign * 0.5e-3, rel=0.02)


def test_deviation_after_refuses_an_edge_outside_the_run():
    time = np.linspace(0, 10e-6, 101)
    with pytest.raises(measure.MeasureError):
        measure.deviation_after(time, np.zeros_like(time), 30e-6, before=(-5e-6, -0.1e-6), after=(0, 20e-6))


def test_block_of_takes_joined_parts_for_an_extracted_leaf():
    blocks = {"xdiff": "differentiator", "xrf": "feedback", "xdifferentiator+nr1": "feedback",
              "xdifferentiator": "differentiator"}
    # the schematic's names, then the extracted leaf's, whose devices are named by the leaf alone
    assert measure.block_of("n.xchannel.xdifferentiator.xrf.nr1", blocks) == "feedback"
    assert measure.block_of("n.xchannel.xdifferentiator.xdiff.xm1.nsg13_lv_nmos", blocks) == "differentiator"
    assert measure.block_of("n.xchannel.xdifferentiator.x9.nr1", blocks) == "feedback"
    assert measure.block_of("n.xchannel.xdifferentiator.x0.nsg13_lv_nmos", blocks) == "differentiator"
    assert measure.block_of("n.xchannel.xcore.x29.nr1", blocks) == "other"
