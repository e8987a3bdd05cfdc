"""Figures from ngspice results: noise, corners, phase margin, settling and step transimpedance."""

import math
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    """A result that can't be measured: missing, garbled or without the event asked for."""


def _lines(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    return path.read_text().splitlines()


def settled_operating_point(log, where):
    """Refuse an ngspice log whose operating point came from the transient fallback, which can land railed."""
    if "Transient op started" in log:
        raise MeasureError(f"{where}: the operating point came from ngspice's transient fallback")


def read_table_row(path, columns):
    """Read a file of one line of numbers, as a bench writes its event times."""
    lines = [line for line in _lines(path) if line.strip()]
    if len(lines) != 1:
        raise MeasureError(f"{path}: {len(lines)} lines, expected one")
    try:
        values = np.array([float(word) for word in lines[0].split()])
    except ValueError:
        raise MeasureError(f"{path}: not a row of numbers: {lines[0][:60]!r}") from None
    if len(values) != columns or not np.all(np.isfinite(values)):
        raise MeasureError(f"{path}: expected {columns} finite numbers")
    return values


def read_table(path, columns):
    """Read a wrdata file as an array of shape (rows, columns), refusing anything else."""
    path = Path(path)
    rows = []
    for number, line in enumerate(_lines(path), 1):
        if not line.strip():
            continue
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a row of numbers: {line[:60]!r}") from None
        if len(values) != columns:
            raise MeasureError(f"{path}:{number}: {len(values)} columns, expected {columns}")
        rows.append(values)
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two rows")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: a value is not finite")
    # ngspice writes some transient points more than once at a breakpoint (seen at a clock edge under
    # d_cosim); a row equal to the one before it in every column adds nothing, so it is dropped here
    repeated = np.concatenate(([False], np.all(table[1:] == table[:-1], axis=1)))
    return table[~repeated]


def _rising(x, what):
    x = np.asarray(x, dtype=float)
    if x.ndim != 1 or len(x) < 2 or np.any(np.diff(x) <= 0):
        raise MeasureError(f"{what} must rise strictly")
    return x


def integrate_psd(freq, psd, f_low, f_high):
    """Integral of a one-sided power density over [f_low, f_high].

    Each interval is taken as a power law between its end points, which is exact for white,
    1/f and f^2 spectra sampled on any grid.
    """
    freq = _rising(freq, "frequency")
    psd = np.asarray(psd, dtype=float)
    if psd.shape != freq.shape or np.any(psd <= 0) or not np.all(np.isfinite(psd)):
        raise MeasureError("the density must be positive and finite at every frequency")
    if f_low < freq[0] * (1 - 1e-9) or f_high > freq[-1] * (1 + 1e-9) or f_low >= f_high:
        raise MeasureError(f"the band {f_low:g} to {f_high:g} Hz is not inside the spectrum")
    log_f, log_p = np.log(freq), np.log(psd)
    edges = np.unique(np.clip(np.concatenate(([f_low, f_high], freq)), f_low, f_high))
    total = 0.0
    for low, high in zip(edges[:-1], edges[1:]):
        p_low, p_high = np.exp(np.interp(np.log([low, high]), log_f, log_p))
        slope = math.log(p_high / p_low) / math.log(high / low)
        if abs(slope + 1) < 1e-9:
            total += p_low * low * math.log(high / low)
        else:
            total += p_low * low / (slope + 1) * ((high / low) ** (slope + 1) - 1)
    return total


def noise_rms(freq, density, f_low, f_high):
    """RMS value in band of an amplitude density (unit per root hertz)."""
    return math.sqrt(integrate_psd(freq, np.asarray(density, dtype=float) ** 2, f_low, f_high))


def _crossing(freq, level_db, target_db, start, step):
    """Frequency where level_db first passes target_db walking from index start by step."""
    index = start
    while 0 <= index + step < len(freq):
        a, b = level_db[index], level_db[index + step]
        if (a - target_db) * (b - target_db) <= 0 and a != b:
            share = (target_db - a) / (b - a)
            return math.exp(math.log(freq[index]) + share * (math.log(freq[index + step]) - math.log(freq[index])))
        index += step
    return None


def _level_db(freq, magnitude):
    freq = _rising(freq, "frequency")
    magnitude = np.abs(np.asarray(magnitude))
    if magnitude.shape != freq.shape or np.any(magnitude <= 0):
        raise MeasureError("the magnitude must be positive at every frequency")
    return freq, 20 * np.log10(magnitude)


def _db_at(freq, level, f):
    if not freq[0] <= f <= freq[-1]:
        raise MeasureError(f"{f:g} Hz is outside the sweep")
    return float(np.interp(math.log(f), np.log(freq), level))


def magnitude_at(freq, response, f):
    """|response| at f, interpolated in dB against log frequency; response may be complex."""
    return 10 ** (_db_at(*_level_db(freq, response), f) / 20)


def corners(freq, magnitude, f_ref):
    """Lower and upper -3 dB frequencies of a band-pass response, relative to its value at f_ref."""
    freq, level = _level_db(freq, magnitude)
    ref_db = _db_at(freq, level, f_ref)
    middle = int(np.searchsorted(freq, f_ref))
    low = _crossing(freq, level, ref_db - 3.0103, min(middle, len(freq) - 1), -1)
    high = _crossing(freq, level, ref_db - 3.0103, max(middle - 1, 0), +1)
    return low, high, 10 ** (ref_db / 20)


def tian_loop_gain(v_driver, v_load, i_vinj):
    """Loop gain from Tian's double injection at one break.

    v_driver, v_load: the voltages on either side of the injecting voltage source (v_load = v_driver + v_inj)
    in the run with the voltage source at 1; i_vinj: the current through that source, from the load side
    into the driver side, in the run with a unit current injected at the break.
    """
    v_driver, v_load, i_vinj = (np.asarray(x, dtype=complex) for x in (v_driver, v_load, i_vinj))
    # T = (Tv Ti - 1) / (Tv + Ti + 2) with Tv = -v_driver / v_load and Ti = i / (1 - i), written so that
    # a load that takes no current (Ti infinite, as at a gate) leaves T = Tv
    voltage_ratio = -v_driver / v_load
    return (voltage_ratio * i_vinj - (1 - i_vinj)) / (voltage_ratio * (1 - i_vinj) + i_vinj + 2 * (1 - i_vinj))


def phase_margin(freq, loop_gain):
    """Worst phase margin, in degrees, over every downward unity crossing of a loop gain.

    The loop gain is that of a negative-feedback loop with the inversion taken out, so a stable
    single integrator reads 90 degrees. Returns (margin, crossing frequency).
    """
    freq = _rising(freq, "frequency")
    loop_gain = np.asarray(loop_gain, dtype=complex)
    if loop_gain.shape != freq.shape or not np.all(np.isfinite(loop_gain)):
        raise MeasureError("the loop gain must be finite at every frequency")
    level = 20 * np.log10(np.abs(loop_gain))
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    # the lowest frequency's phase is taken in (-270, 90], which holds a loop of up to two integrators
    phase -= 360 * math.ceil((phase[0] - 90) / 360)
    found = []
    for index in range(len(freq) - 1):
        if level[index] >= 0 > level[index + 1]:
            share = level[index] / (level[index] - level[index + 1])
            crossing = math.exp(math.log(freq[index]) + share * math.log(freq[index + 1] / freq[index]))
            margin = 180 + phase[index] + share * (phase[index + 1] - phase[index])
            found.append((margin, crossing))
    if not found:
        raise MeasureError("the loop gain never falls through unity in the sweep")
    return min(found)


def settling_error(time, signal, reference, t_from, t_to, scale):
    """Largest |signal - reference| / scale over [t_from, t_to]."""
    time = _rising(time, "time")
    if t_from < time[0] or t_to > time[-1] or t_from >= t_to:
        raise MeasureError(f"the window {t_from:g} to {t_to:g} s is not inside the run")
    error = np.abs(np.asarray(signal, dtype=float) - np.asarray(reference, dtype=float)) / scale
    inside = (time >= t_from) & (time <= t_to)
    ends = np.interp([t_from, t_to], time, error)
    return float(max(ends.max(), error[inside].max(initial=0.0)))


def window_mean(time, signal, t_from, t_to):
    """Time average of a signal over [t_from, t_to], by the trapezoid rule on its own samples."""
    time = _rising(time, "time")
    if t_from < time[0] or t_to > time[-1] or t_from >= t_to:
        raise MeasureError(f"the window {t_from:g} to {t_to:g} s is not inside the run")
    signal = np.asarray(signal, dtype=float)
    inside = (time > t_from) & (time < t_to)
    t = np.concatenate(([t_from], time[inside], [t_to]))
    y = np.concatenate(([np.interp(t_from, time, signal)], signal[inside], [np.interp(t_to, time, signal)]))
    return float(np.sum((y[1:] + y[:-1]) * np.diff(t)) / 2 / (t_to - t_from))


STEP_FIT_POINTS = 1001    # the even grid that each line fit is made on


def step_size(time, signal, t_edge, before=(-2e-6, -0.2e-6), after=(1e-6, 3e-6)):
    """Size of a step at t_edge, with straight lines fitted before and after and both taken to the edge.

    The fits remove the servo's slow droop, which would otherwise read as part of the step. Each fit is made on
    an even grid, interpolated from the simulator's own points, so that it weighs every moment of its window
    alike: fitted on the raw points, the clusters that the simulator puts at clock edges weigh more as its time
    step grows, and the size then depends on the step limit.
    """
    time = _rising(time, "time")
    signal = np.asarray(signal, dtype=float)
    values = []
    for low, high in (before, after):
        inside = (time >= t_edge + low) & (time <= t_edge + high)
        if inside.sum() < 3:
            raise MeasureError(f"fewer than three points between {t_edge + low:g} and {t_edge + high:g} s")
        grid = np.linspace(low, high, STEP_FIT_POINTS)
        slope, offset = np.polyfit(grid, np.interp(t_edge + grid, time, signal), 1)
        values.append(offset)
    return values[1] - values[0]


def crossings(time, signal, level, t_from, t_to):
    """Times in [t_from, t_to] at which a signal crosses a level either way, interpolated between points."""
    time = _rising(time, "time")
    above = np.asarray(signal, dtype=float) - level
    index = np.flatnonzero((above[1:] >= 0) != (above[:-1] >= 0))
    found = time[index] - above[index] * (time[index + 1] - time[index]) / (above[index + 1] - above[index])
    return found[(found >= t_from) & (found <= t_to)]


def error_before_edges(time, signal, reference, edges, lead, scale):
    """Largest |signal - reference| / scale at lead seconds before each edge: the settling between clock edges"""
    time = _rising(time, "time")
    edges = np.asarray(edges, dtype=float)
    if not len(edges):
        raise MeasureError("no edge to read before")
    at = edges - lead
    if at.min() < time[0] or edges.max() > time[-1]:
        raise MeasureError("an edge lies outside the run")
    return float(np.abs(np.interp(at, time, np.asarray(signal, dtype=float)) - reference).max() / scale)


def deviation_after(time, signal, t_edge, before, after):
    """Largest |signal - line| over t_edge + after, and its mean over the last tenth of that window,
    with the line fitted over t_edge + before and carried on, so that a slow drift is not counted."""
    time = _rising(time, "time")
    signal = np.asarray(signal, dtype=float)
    fitted = (time >= t_edge + before[0]) & (time <= t_edge + before[1])
    inside = (time >= t_edge + after[0]) & (time <= t_edge + after[1])
    if fitted.sum() < 3 or inside.sum() < 10:
        raise MeasureError(f"too few points around the edge at {t_edge:g} s")
    slope, offset = np.polyfit(time[fitted] - t_edge, signal[fitted], 1)
    deviation = signal[inside] - (offset + slope * (time[inside] - t_edge))
    tail = time[inside] >= t_edge + after[1] - (after[1] - after[0]) / 10
    return float(np.abs(deviation).max()), float(deviation[tail].mean())


def following_range(current, deviation, limit):
    """How far a DC sweep of the pore current goes each way from zero while |deviation| <= limit.

    Returns (reach below zero, reach above zero) as positive numbers. A side that follows to the end
    of the sweep reports the sweep's end, which is then a lower bound.
    """
    current = _rising(current, "the swept current")
    deviation = np.abs(np.asarray(deviation, dtype=float))
    if deviation.shape != current.shape:
        raise MeasureError("the deviation must have one value for each current")
    if not current[0] < 0 < current[-1]:
        raise MeasureError("the sweep must pass through zero")
    zero = int(np.argmin(np.abs(current)))
    if deviation[zero] > limit:
        raise MeasureError("the loop does not follow even at zero current")
    reach = []
    for step in (-1, +1):
        index = zero
        while 0 <= index + step < len(current) and deviation[index + step] <= limit:
            index += step
        if 0 <= index + step < len(current):
            a, b = deviation[index], deviation[index + step]
            edge = current[index] + (limit - a) / (b - a) * (current[index + step] - current[index])
        else:
            edge = current[index]
        reach.append(abs(edge))
    return tuple(reach)


def device_noise_totals(path):
    """Each device's integrated output noise from ngspice's noise summary (print all of the totals plot).

    Lines read 'onoise_total_DEVICE = VALUE' in volts rms; a device's own total is the entry whose name
    no other entry extends, and its parts (flicker, channel, gate and so on) are dropped.
    """
    totals = {}
    for line in _lines(path):
        name, equals, value = line.strip().partition(" = ")
        if not equals or not name.startswith("onoise_total_"):
            continue
        try:
            totals.setdefault(name[len("onoise_total_"):], float(value))
        except ValueError:
            raise MeasureError(f"{path}: not a number: {line[:60]!r}") from None
    def parts_of_another(name):
        cuts = [index for index, char in enumerate(name) if char in "_ "]
        return any(name[:cut] in totals for cut in cuts)

    own = {name: value for name, value in totals.items() if not parts_of_another(name)}
    if not own or not all(math.isfinite(value) and value >= 0 for value in own.values()):
        raise MeasureError(f"{path}: no device totals")
    return own


def block_of(device, blocks):
    """The label of the first of blocks' keys that a device's path holds, or 'other'. A key of parts joined
    by '+' needs all of them: an extracted device that matches none of the schematic's is named by its leaf
    alone, and a resistor by the kit's r1 inside it (nr1 in ngspice's noise names)."""
    parts = device.lower().replace("_", ".").split(".")
    return next((label for key, label in blocks.items() if all(part in parts for part in key.split("+"))), "other")


def noise_by_block(totals, blocks):
    """RSS of the device totals grouped by the first of blocks' keys that a device's path holds."""
    shares = dict.fromkeys(list(blocks.values()) + ["other"], 0.0)
    for device, value in totals.items():
        shares[block_of(device, blocks)] += value ** 2
    return {label: math.sqrt(power) for label, power in shares.items()}
