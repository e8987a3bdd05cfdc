"""Figures of the benches from what their decks wrote in the run folder (SIGNOFF_DIR)."""

import os
import sys
from pathlib import Path

import numpy as np

from lizard_ohm import measure

Z_T = 10e6            # the specification divides input-referred figures by 10 MOhm
NOISE_BAND = (1e3, 100e3)
REFERENCE_HZ = 100e3
REFERENCE_LABEL = "100khz"
# blocks of the noise breakdown, by the first instance name in this order that a device's path holds;
# the extracted core's transistors carry their schematic paths, and those that matched none count as drawn_core
NOISE_BLOCKS = {"xota": "csa", "xservo": "servo", "xreset": "reset_switch", "xdiff": "differentiator",
                "xrf": "feedback_resistor", "xbias": "bias", "rpore": "pore", "xmbias": "bias_leg",
                "rvcm": "vcm_source", "rop": "operating_point_aid", "xcore": "drawn_core",
                # the extracted differentiator's devices that match none of its schematic's: the rppd segments
                # of R_f's serpentine and its dummy ends, and the OTA's dummy transistors
                "xdifferentiator+nr1": "feedback_resistor", "xdifferentiator": "differentiator"}
RANGE_LIMIT_V = 0.05        # CSAOUT off VCM by this much: the servo no longer holds the pore current
WAKE_READ = (50e-6, 55e-6)   # read window after the release of PD
CLOCK_LEAD = 10e-9           # OUT read this long before each clock edge, clear of the edge's own spike
AWAKE_LOGIC = 0.1            # RST and BOOST under this share of the supply in the awake operating point
C_INT = 200e-15
SUPPLY_POINTS = {"1khz": 1e3, "10khz": 10e3, "100khz": 100e3, "1mhz": 1e6}
# the bias's outputs in units of its PMOS master, which carries IBIAS in five
BIAS_RATIOS = {"csa": 2.0, "diff": 2.0, "servo": 0.2}


def _folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise measure.MeasureError("SIGNOFF_DIR is not set")
    return Path(folder)


def noise(folder):
    freq, density = measure.read_table(folder / "noise.txt", 2).T
    rms = measure.noise_rms(freq, density, *NOISE_BAND)
    shares = measure.noise_by_block(measure.device_noise_totals(folder / "noise_devices.txt"), NOISE_BLOCKS)
    return {"in_pa": rms / Z_T * 1e12} | {f"{label}_pa": value / Z_T * 1e12 for label, value in shares.items()}


def ac(folder):
    freq, real, imag = measure.read_table(folder / "ac.txt", 3).T
    low, high, reference = measure.corners(freq, np.hypot(real, imag), REFERENCE_HZ)
    if low is None or high is None:
        raise measure.MeasureError("the response has no -3 dB point on one side of 100 kHz")
    return {"zt_mohm": reference / 1e6, "hp_khz": low / 1e3, "bw_mhz": high / 1e6}


def loop(folder):
    freq, *columns = measure.read_table(folder / "loop.txt", 7).T
    v_driver = columns[0] + 1j * columns[1]
    v_load = columns[2] + 1j * columns[3]
    i_vinj = columns[4] + 1j * columns[5]
    margin, crossing = measure.phase_margin(freq, measure.tian_loop_gain(v_driver, v_load, i_vinj))
    return {"pm_deg": margin, "crossing_khz": crossing / 1e3}


def _wake_times(folder):
    """The release of PD, BOOST's fall and READY's rise, with the read window, each checked against the others"""
    release, _, boost_fall, ready_rise = measure.read_table_row(folder / "timing.txt", 4)
    read_from, read_to = release + WAKE_READ[0], release + WAKE_READ[1]
    if not boost_fall < read_from:
        raise measure.MeasureError("BOOST falls inside or after the read window")
    if not boost_fall < ready_rise < read_to:
        raise measure.MeasureError("READY does not rise between BOOST's fall and the end of the read window")
    return release, boost_fall, ready_rise, read_from, read_to


def _wake_figures(folder, time, out, reference):
    """The wake-up's figures, OUT read against a reference (a column of the run or the awake value)"""
    release, boost_fall, ready_rise, read_from, read_to = _wake_times(folder)
    error = measure.settling_error(time, out, reference, read_from, read_to, Z_T)
    # the parts of the error: what the boosted loop left, and the step that BOOST's fall makes at IN
    residual = measure.window_mean(time, out - reference, boost_fall - 1e-6, boost_fall - 0.1e-6) / Z_T
    shift = measure.step_size(time, out - reference, boost_fall, before=(-2e-6, -0.1e-6), after=(0.5e-6, 1.5e-6)) / Z_T
    # what OUT holds from READY's rise on, which the port table calls valid
    at_ready = measure.settling_error(time, out, reference, ready_rise, read_to, Z_T)
    return {"error_pa": error * 1e12, "boost_residual_pa": residual * 1e12, "boost_step_pa": shift * 1e12,
            "boost_lead_us": (read_from - boost_fall) * 1e6, "ready_us": (ready_rise - release) * 1e6,
            "ready_error_pa": at_ready * 1e12}


def wake(folder):
    time, out, reference = measure.read_table(folder / "wake.txt", 3).T
    return _wake_figures(folder, time, out, reference)


def macro_wake(folder):
    """OUT against the awake channel's own operating point (same corner and leakage, RST and BOOST low), and
    the steps' transimpedance where the run went on to them (edges.txt)"""
    time, out, inn, clock = measure.read_table(folder / "wake.txt", 4).T
    awake, rst, boost = measure.read_table_row(folder / "awake.txt", 3)
    if max(rst, boost) > AWAKE_LOGIC * clock.max():
        raise measure.MeasureError(f"RST ({rst:g} V) or BOOST ({boost:g} V) is not low in the awake operating point")
    figures = _wake_figures(folder, time, out, np.full_like(out, awake))
    # OUT just before each clock edge, clear of what the edge itself couples in, and OUT against INN, as the
    # channel's own wake bench reads it
    _, _, _, read_from, read_to = _wake_times(folder)
    edges = measure.crossings(time, clock, clock.max() / 2, read_from, read_to)
    figures["between_edges_pa"] = measure.error_before_edges(time, out, awake, edges, CLOCK_LEAD, Z_T) * 1e12
    figures["against_inn_pa"] = measure.settling_error(time, out, inn, read_from, read_to, Z_T) * 1e12
    if (folder / "edges.txt").exists():
        figures |= _steps(time, out, folder / "edges.txt")
    return figures


def psr(folder):
    # each supply pin driven alone by 1 V: OUT, CSAOUT and IN against it
    figures = {}
    for pin in ("vdd", "vss"):
        freq, *columns = measure.read_table(folder / f"psr_{pin}.txt", 7).T
        out, csaout, node_in = (columns[k] + 1j * columns[k + 1] for k in (0, 2, 4))
        for label, f in SUPPLY_POINTS.items():
            figures[f"{pin}_{label}_na_v"] = measure.magnitude_at(freq, out, f) / Z_T * 1e9
        for label, f in SUPPLY_POINTS.items():
            figures[f"{pin}_csaout_{label}_db"] = 20 * np.log10(measure.magnitude_at(freq, csaout, f))
        figures[f"{pin}_in_{REFERENCE_LABEL}_db"] = 20 * np.log10(measure.magnitude_at(freq, node_in, REFERENCE_HZ))
        # charge into IN lands on C_int, so CSAOUT's share of the pin at 100 kHz reads as a capacitance to IN
        figures[f"{pin}_coupling_ff"] = measure.magnitude_at(freq, csaout, REFERENCE_HZ) * C_INT * 1e15
    return figures


def supply_step(folder):
    # OUT against its own drift before each edge of the step on VDD, over the 20 us after the edge
    time, out = measure.read_table(folder / "supply_step.txt", 2).T
    edges = [float(word) for word in (folder / "edges.txt").read_text().split()]
    if len(edges) != 2:
        raise measure.MeasureError("edges.txt must hold the rise and the fall of the step")
    figures = {}
    for label, t_edge in zip(("rise", "fall"), edges):
        peak, settled = measure.deviation_after(time, out, t_edge, before=(-5e-6, -0.1e-6), after=(0.0, 20e-6))
        figures[f"{label}_error_pa"] = peak / Z_T * 1e12
        figures[f"{label}_settled_pa"] = settled / Z_T * 1e12
    return {"error_pa": max(figures["rise_error_pa"], figures["fall_error_pa"])} | figures


def _steps(time, out, path):
    edges = [float(word) for word in path.read_text().split()]
    if not edges or len(edges) % 2:
        raise measure.MeasureError(f"{path.name} must hold pairs of edge time and current step")
    return {"zt_mohm": [measure.step_size(time, out, t_edge) / current / 1e6
                        for t_edge, current in zip(edges[::2], edges[1::2])]}


def step(folder):
    time, out = measure.read_table(folder / "step.txt", 2).T
    return _steps(time, out, folder / "edges.txt")


def servo(folder):
    # two sweeps outward from zero, joined into one rising sweep through zero
    sourcing = measure.read_table(folder / "range_source.txt", 2)
    sinking = measure.read_table(folder / "range_sink.txt", 2)
    if sourcing[0, 0] != 0 or sinking[0, 0] != 0:
        raise measure.MeasureError("each range sweep must start at zero current")
    current, deviation = np.concatenate((sourcing[:0:-1], sinking)).T
    below, above = measure.following_range(current, deviation, RANGE_LIMIT_V)
    return {"range_na": min(below, above) * 1e9, "sink_range_na": above * 1e9, "source_range_na": below * 1e9}


def bias(folder):
    reference, *outputs, supply_current, supply = measure.read_table_row(folder / "bias_currents.txt", 6)
    if not reference > 0:
        raise measure.MeasureError("no current flows in IBIAS")
    figures = {f"{name}_pct": (current / reference / ratio - 1) * 100
               for (name, ratio), current in zip(BIAS_RATIOS.items(), outputs)}
    return {"deviation_pct": max(abs(value) for value in figures.values())} | figures | {
        "ibias_ua": reference * 1e6, "power_uw": supply_current * supply * 1e6}


def settled_operating_point(folder):
    """Refuse a run whose operating point came from ngspice's transient fallback, which can land railed."""
    log = folder / "run.log"
    if not log.is_file():
        raise measure.MeasureError(f"{log}: no such file")
    measure.settled_operating_point(log.read_text(errors="replace"), log.name)


def main(argv):
    if len(argv) != 2 or argv[1] not in FIGURES:
        print(f"usage: python3 -m lizard_ohm.post {{{'|'.join(FIGURES)}}}", file=sys.stderr)
        return 2
    try:
        if argv[1] in OPERATING_POINT_BENCHES:
            settled_operating_point(_folder())
        figures = FIGURES[argv[1]](_folder())
    except (measure.MeasureError, OSError) as error:
        print(f"Error: {error}")
        return 1
    for name, value in figures.items():
        for each in np.atleast_1d(value):
            print(f"{name} = {each:.6g}")
    return 0


OPERATING_POINT_BENCHES = ("noise", "ac", "loop", "servo", "psr", "bias", "macro_wake")
FIGURES = {"noise": noise, "ac": ac, "loop": loop, "wake": wake, "macro_wake": macro_wake, "step": step,
           "servo": servo, "psr": psr, "supply_step": supply_step, "bias": bias}

if __name__ == "__main__":
    sys.exit(main(sys.argv))
