"""The loop measurement run end to end through ngspice on a loop of known margin."""

import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent


def run_post(folder, figure):
    done = subprocess.run([sys.executable, "-m", "lizard_ohm.post", figure], cwd=ROOT, capture_output=True, text=True,
                          env=os.environ | {"SIGNOFF_DIR": str(folder)})
    return done.returncode, dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line)


def test_pi_loop_margin_through_double_injection(tmp_path):
    shutil.copy(ROOT / "tests/cases/pi_loop.sp", tmp_path)
    done = subprocess.run(["ngspice", "-b", "pi_loop.sp"], cwd=tmp_path, capture_output=True, text=True, check=True)
    (tmp_path / "run.log").write_text(done.stdout + done.stderr)
    code, figures = run_post(tmp_path, "loop")
    assert code == 0
    # (w1/s)(1 + w1/(3s)) crosses where x^4 = x^2 + 1/9 with x = f / 5.5 kHz
    x = math.sqrt((1 + math.sqrt(1 + 4 / 9)) / 2)
    assert float(figures["crossing_khz"]) == pytest.approx(5.5 * x, rel=0.02)
    assert float(figures["pm_deg"]) == pytest.approx(90 - math.degrees(math.atan(1 / (3 * x))), abs=0.5)


def test_post_fails_without_its_results(tmp_path):
    code, figures = run_post(tmp_path, "noise")
    assert code != 0 and not figures


def test_post_refuses_an_unknown_figure(tmp_path):
    code, _ = run_post(tmp_path, "nothing")
    assert code == 2


def write_sweep(path, current, deviation):
    path.write_text("".join(f"{i:.6e} {d:.6e}\n" for i, d in zip(current, deviation)))


def test_loop_refuses_a_transient_operating_point(tmp_path):
    shutil.copy(ROOT / "tests/cases/pi_loop.sp", tmp_path)
    done = subprocess.run(["ngspice", "-b", "pi_loop.sp"], cwd=tmp_path, capture_output=True, text=True, check=True)
    (tmp_path / "run.log").write_text(done.stdout + "Note: Transient op started\n")
    code, figures = run_post(tmp_path, "loop")
    assert code != 0 and not figures


def test_loop_refuses_a_run_without_its_log(tmp_path):
    shutil.copy(ROOT / "tests/cases/pi_loop.sp", tmp_path)
    subprocess.run(["ngspice", "-b", "pi_loop.sp"], cwd=tmp_path, capture_output=True, check=True)
    code, figures = run_post(tmp_path, "loop")
    assert code != 0 and not figures


def test_servo_range_joins_the_two_sweeps(tmp_path):
    current = np.linspace(0, 6e-9, 61)
    write_sweep(tmp_path / "range_source.txt", -current, np.where(current > 3.4e-9, (current - 3.4e-9) * 1e8, 1e-3))
    write_sweep(tmp_path / "range_sink.txt", current, np.where(current > 4.6e-9, -(current - 4.6e-9) * 1e8, -1e-3))
    (tmp_path / "run.log").write_text("Note: Dynamic gmin stepping completed\n")
    code, figures = run_post(tmp_path, "servo")
    assert code == 0
    assert float(figures["source_range_na"]) == pytest.approx(3.9, abs=0.01)
    assert float(figures["sink_range_na"]) == pytest.approx(5.1, abs=0.01)
    assert float(figures["range_na"]) == pytest.approx(3.9, abs=0.01)


def test_servo_range_refuses_a_sweep_that_does_not_start_at_zero(tmp_path):
    current = np.linspace(0.5e-9, 6e-9, 56)
    write_sweep(tmp_path / "range_source.txt", -current, np.zeros_like(current))
    write_sweep(tmp_path / "range_sink.txt", current, np.zeros_like(current))
    code, figures = run_post(tmp_path, "servo")
    assert code != 0 and not figures


def write_wake(folder, residual, step, tail):
    # OUT against INN: the boosted loop's residual, a step at BOOST's fall, then a slow drift
    time = np.linspace(0, 70e-6, 7001)
    error = np.where(time < 51.5e-6, residual, residual + step + tail * (time - 51.5e-6) / 10e-6) * 10e6
    (folder / "wake.txt").write_text("".join(f"{t:.9e} {0.6 + e:.9e} 0.6\n" for t, e in zip(time, error)))
    (folder / "timing.txt").write_text("1e-05 1.75e-05 5.15e-05 5.25e-05\n")


@pytest.mark.parametrize("sign", [1, -1])
def test_wake_error_and_its_parts(tmp_path, sign):
    write_wake(tmp_path, sign * 4e-12, sign * 7e-12, sign * 3e-12)
    code, figures = run_post(tmp_path, "wake")
    assert code == 0
    assert float(figures["boost_residual_pa"]) == pytest.approx(sign * 4, abs=0.05)
    assert float(figures["boost_step_pa"]) == pytest.approx(sign * 7, abs=0.1)
    # largest |error| over 60 to 65 us: residual, step and 13.5 us of drift
    assert float(figures["error_pa"]) == pytest.approx(4 + 7 + 3 * 1.35, abs=0.05)
    # from READY's rise at 52.5 us to the end of the read
    assert float(figures["ready_error_pa"]) == pytest.approx(4 + 7 + 3 * 1.35, abs=0.05)
    assert float(figures["boost_lead_us"]) == pytest.approx(8.5, abs=1e-6)
    assert float(figures["ready_us"]) == pytest.approx(42.5, abs=1e-6)


def test_wake_error_at_ready_sees_the_step(tmp_path):
    # READY rises after BOOST's fall but before the step that the fall makes at 51.5 us: the figure from
    # READY's rise holds the residual before the step
    write_wake(tmp_path, 9e-12, -8e-12, 0)
    (tmp_path / "timing.txt").write_text("1e-05 1.75e-05 5.14e-05 5.145e-05\n")
    code, figures = run_post(tmp_path, "wake")
    assert code == 0
    assert float(figures["error_pa"]) == pytest.approx(1, abs=0.05)
    assert float(figures["ready_error_pa"]) == pytest.approx(9, abs=0.05)


def test_wake_refuses_boost_inside_the_read(tmp_path):
    write_wake(tmp_path, 0, 0, 0)
    (tmp_path / "timing.txt").write_text("1e-05 1.75e-05 6.1e-05 6.2e-05\n")
    code, figures = run_post(tmp_path, "wake")
    assert code != 0 and not figures


@pytest.mark.parametrize("ready", ["5.1e-05", "6.6e-05"])
def test_wake_refuses_ready_out_of_turn(tmp_path, ready):
    # before BOOST's fall, or after the read has ended
    write_wake(tmp_path, 0, 0, 0)
    (tmp_path / "timing.txt").write_text(f"1e-05 1.75e-05 5.15e-05 {ready}\n")
    code, figures = run_post(tmp_path, "wake")
    assert code != 0 and not figures


def test_wake_refuses_the_old_timing_row(tmp_path):
    write_wake(tmp_path, 0, 0, 0)
    (tmp_path / "timing.txt").write_text("1e-05 1.75e-05 5.15e-05\n")
    code, figures = run_post(tmp_path, "wake")
    assert code != 0 and not figures


def write_macro_wake(folder, settled, spike, awake=0.6, logic=(0.01, 0.01)):
    # OUT off its awake value by a settled error, with a spike in the 30 ns after each clock edge (1 MHz, 2 ns
    # edges); INN sits at the awake value
    time = np.linspace(0, 70e-6, 70001)
    phase = (time - 0.5e-6) % 1e-6
    clock = 1.2 * np.clip(np.minimum(phase, 0.502e-6 - phase) / 2e-9, 0, 1)
    since = np.minimum(phase, (phase - 0.5e-6) % 1e-6)
    out = awake + (settled + np.where(since < 30e-9, spike, 0.0)) * 10e6
    (folder / "wake.txt").write_text("".join(f"{t:.9e} {o:.9e} {awake:.9e} {c:.9e}\n"
                                             for t, o, c in zip(time, out, clock)))
    (folder / "awake.txt").write_text(f"{awake:.9e} {logic[0]:g} {logic[1]:g}\n")
    (folder / "timing.txt").write_text("1e-05 0 5.15e-05 5.25e-05\n")
    (folder / "run.log").write_text("Note: Dynamic gmin stepping completed\n")


@pytest.mark.parametrize("sign", [1, -1])
def test_macro_wake_reads_the_spike_and_the_settling_apart(tmp_path, sign):
    write_macro_wake(tmp_path, sign * 2e-12, sign * 15e-12)
    code, figures = run_post(tmp_path, "macro_wake")
    assert code == 0
    assert float(figures["error_pa"]) == pytest.approx(17, abs=0.1)
    assert float(figures["between_edges_pa"]) == pytest.approx(2, abs=0.01)
    assert float(figures["against_inn_pa"]) == pytest.approx(17, abs=0.1)
    assert "zt_mohm" not in figures


def test_macro_wake_reads_the_steps_when_the_run_has_them(tmp_path):
    write_macro_wake(tmp_path, 0, 0)
    time, out, inn, clock = np.loadtxt(tmp_path / "wake.txt").T
    out = out + np.where(time > 61.01e-6, 500e-12 * 10e6, 0)
    np.savetxt(tmp_path / "wake.txt", np.column_stack((time, out, inn, clock)))
    (tmp_path / "edges.txt").write_text("61.01e-6 500e-12\n")
    code, figures = run_post(tmp_path, "macro_wake")
    assert code == 0 and float(figures["zt_mohm"]) == pytest.approx(10, abs=0.01)


def test_macro_wake_refuses_an_operating_point_with_boost_high(tmp_path):
    write_macro_wake(tmp_path, 0, 0, logic=(0.01, 1.2))
    code, figures = run_post(tmp_path, "macro_wake")
    assert code != 0 and not figures


def test_macro_wake_refuses_a_run_without_its_operating_point(tmp_path):
    write_macro_wake(tmp_path, 0, 0)
    (tmp_path / "awake.txt").unlink()
    code, figures = run_post(tmp_path, "macro_wake")
    assert code != 0 and not figures


def write_supply(path, corner_hz, gain):
    # a first-order high-pass from the pin to each node, OUT, CSAOUT and IN, scaled by gain
    freq = np.logspace(2, 7, 101)
    response = 1j * freq / corner_hz / (1 + 1j * freq / corner_hz)
    columns = [response * g for g in gain]
    path.write_text("".join(f"{f:.9e} " + " ".join(f"{c[k].real:.9e} {c[k].imag:.9e}" for c in columns) + "\n"
                            for k, f in enumerate(freq)))


def test_psr_reads_each_pin(tmp_path):
    # OUT at 0.5 V/V from VDD and 2 V/V from VSS far above 1 kHz; CSAOUT at 0.5 V/V; IN at 0.01 V/V
    write_supply(tmp_path / "psr_vdd.txt", 1e3, (0.5, 0.5, 0.01))
    write_supply(tmp_path / "psr_vss.txt", 1e3, (2.0, 0.5, 0.01))
    (tmp_path / "run.log").write_text("Note: Dynamic gmin stepping completed\n")
    code, figures = run_post(tmp_path, "psr")
    assert code == 0
    assert float(figures["vdd_100khz_na_v"]) == pytest.approx(50, rel=1e-3)
    assert float(figures["vss_100khz_na_v"]) == pytest.approx(200, rel=1e-3)
    # 1 kHz sits on the corner: 3 dB down
    assert float(figures["vdd_1khz_na_v"]) == pytest.approx(50 / math.sqrt(2), rel=0.01)
    assert float(figures["vdd_csaout_1mhz_db"]) == pytest.approx(20 * math.log10(0.5), abs=0.01)
    assert float(figures["vdd_in_100khz_db"]) == pytest.approx(-40, abs=0.01)
    assert float(figures["vdd_coupling_ff"]) == pytest.approx(100, rel=1e-3)


def test_psr_fails_without_its_vss_run(tmp_path):
    write_supply(tmp_path / "psr_vdd.txt", 1e3, (0.5, 0.5, 0.01))
    (tmp_path / "run.log").write_text("Note: Dynamic gmin stepping completed\n")
    code, figures = run_post(tmp_path, "psr")
    assert code != 0 and not figures


def test_supply_step_reads_both_edges(tmp_path):
    # 3 nA at the rise and -2 nA at the fall, each decaying in 2 us to a fifth of a pA per pA
    time = np.linspace(0, 230e-6, 23001)
    out = np.full_like(time, 0.6)
    for t_edge, size in ((150e-6, 3e-9), (190e-6, -2e-9)):
        after = np.clip(time - t_edge, 0, None)
        out += np.where(time >= t_edge, size * 10e6 * (0.8 * np.exp(-after / 2e-6) + 0.2), 0)
    (tmp_path / "supply_step.txt").write_text("".join(f"{t:.9e} {v:.9e}\n" for t, v in zip(time, out)))
    (tmp_path / "edges.txt").write_text("150e-6 190e-6\n")
    code, figures = run_post(tmp_path, "supply_step")
    assert code == 0
    assert float(figures["rise_error_pa"]) == pytest.approx(3000, rel=0.01)
    assert float(figures["fall_error_pa"]) == pytest.approx(2000, rel=0.02)
    assert float(figures["error_pa"]) == pytest.approx(3000, rel=0.01)
    assert float(figures["rise_settled_pa"]) == pytest.approx(600, rel=0.01)


def test_bias_deviation_is_the_largest_of_the_three(tmp_path):
    (tmp_path / "bias_currents.txt").write_text("5e-6 10.3e-6 9.9e-6 0.98e-6 26e-6 1.2\n")
    (tmp_path / "run.log").write_text("")
    code, figures = run_post(tmp_path, "bias")
    assert code == 0
    assert float(figures["csa_pct"]) == pytest.approx(3.0)
    assert float(figures["diff_pct"]) == pytest.approx(-1.0)
    assert float(figures["servo_pct"]) == pytest.approx(-2.0)
    assert float(figures["deviation_pct"]) == pytest.approx(3.0)
    assert float(figures["power_uw"]) == pytest.approx(31.2)


def test_bias_refuses_a_dead_reference(tmp_path):
    (tmp_path / "bias_currents.txt").write_text("0 1e-12 1e-12 1e-12 1e-9 1.2\n")
    (tmp_path / "run.log").write_text("")
    code, figures = run_post(tmp_path, "bias")
    assert code != 0 and not figures
