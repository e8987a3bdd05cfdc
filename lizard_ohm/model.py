"""The channel's Verilog-A model: its parameters from block runs, its AC against the transistors, and the record."""

import argparse
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import nnls

from lizard_ohm import measure
from lizard_ohm.post import NOISE_BLOCKS

ROOT = Path(__file__).resolve().parent.parent
OSDI = ROOT / "build/model/lizard_ohm.osdi"
KIT_OSDI = ("mosvar", "psp103", "psp103_nqs", "r3_cmc")
Z_T = 10e6
REFERENCE_HZ = 100e3
NOISE_BAND = (1e3, 100e3)
IDC = 100e-12

# bands in which each small-signal quantity is read off the channel's AC run
CSA_LOAD_BAND = (0.3e6, 3e6)
CSA_CONDUCTANCE_BAND = (10.0, 1e3)
INPUT_BAND = (0.7e6, 3e6)
VIRTUAL_GROUND_BAND = (1e6, 10e6)
SERVO_BAND = (300.0, 3e3)
# the boosted loop is ten times faster, and its integrator leaks below a few hundred hertz
SERVO_BOOST_BAND = (3e3, 20e3)
NOISE_SWEEP = "dec 10 300 1meg"

CORE = "xchannel.xsplit.xcore"
DEVICES = {"csa_pair_a": f"{CORE}.xota.xm1a", "csa_pair_b": f"{CORE}.xota.xm1b",
           "servo_proportional": f"{CORE}.xservo.xprop_in", "servo_integral": f"{CORE}.xservo.xint_in"}
# channel nodes written by the AC run, in this order
CHANNEL_NODES = ("out", "xchannel.csaout", "xchannel.xsplit.xdifferentiator.inn", "in", "vcm")

# noise densities of the model, by parameter and the name of its source
NOISE_SOURCES = {"e_n1": "csa_white", "e_f1": "csa_flicker", "e_n2": "differentiator_white",
                 "e_f2": "differentiator_flicker", "e_n3": "servo_white", "e_f3": "servo_flicker",
                 "i_n": "input_white", "i_f": "input_flicker"}
# the transistors' noise by block, and the model's densities that each block is fitted with; the feedback
# resistor, the pore and VCM's source are the model's and the bench's own, and the operating-point aids
# are the transistor bench's alone
NOISE_GROUPS = {"csa": ("e_n1", "e_f1"), "differentiator": ("e_n2", "e_f2")}
NOISE_REST = ("e_n3", "e_f3", "i_n", "i_f")
NOISE_FIXED = ("feedback_resistor", "pore", "vcm_source", "operating_point_aid")


# small-signal measurements

def band_median(freq, values, band, what):
    """Median of values over the frequencies inside band, refusing an empty band or a value that is not finite."""
    freq = np.asarray(freq, dtype=float)
    values = np.asarray(values)
    inside = (freq >= band[0]) & (freq <= band[1])
    if inside.sum() < 3:
        raise measure.MeasureError(f"{what}: fewer than three points between {band[0]:g} and {band[1]:g} Hz")
    result = float(np.median(values[inside]))
    if not math.isfinite(result):
        raise measure.MeasureError(f"{what}: not a finite number")
    return result


def positive(value, what):
    if not (math.isfinite(value) and value > 0):
        raise measure.MeasureError(f"{what} came out as {value:g}, not a positive number")
    return value


def capacitance(freq, admittance, band, what):
    """Capacitance of an admittance, Im(Y) / omega, as its median over band."""
    freq = np.asarray(freq, dtype=float)
    return positive(band_median(freq, np.imag(admittance) / (2 * np.pi * freq), band, what), what)


def single_pole(freq, gain):
    """DC gain and gain-bandwidth product of an amplifier's open-loop gain.

    The DC gain is the largest magnitude in the sweep. The gain-bandwidth product is the median of
    f * |A| where |A| lies between 2 and a tenth of the DC gain, which keeps the second pole and the
    first one out.
    """
    freq = np.asarray(freq, dtype=float)
    magnitude = np.abs(np.asarray(gain))
    if magnitude.shape != freq.shape or not np.all(np.isfinite(magnitude)):
        raise measure.MeasureError("the gain must be finite at every frequency")
    dc_gain = float(magnitude.max())
    sloped = (magnitude >= 2) & (magnitude <= dc_gain / 10)
    if sloped.sum() < 3:
        raise measure.MeasureError("the gain has fewer than three points on its single-pole slope")
    return positive(dc_gain, "DC gain"), positive(float(np.median(freq[sloped] * magnitude[sloped])), "GBW")


def pi_admittance(freq, admittance, band):
    """Proportional and integral parts of a transadmittance Y = a + b / (j omega), over band."""
    freq = np.asarray(freq, dtype=float)
    admittance = np.asarray(admittance, dtype=complex)
    proportional = band_median(freq, admittance.real, band, "proportional part")
    integral = band_median(freq, -2 * np.pi * freq * admittance.imag, band, "integral part")
    return positive(proportional, "proportional part"), positive(integral, "integral part")


def bandwidth_error(bw_model, bw_transistors):
    """Error of the model's bandwidth against the transistors', in percent."""
    if not (bw_transistors > 0 and bw_model > 0):
        raise measure.MeasureError("a bandwidth is not positive")
    return abs(bw_model - bw_transistors) / bw_transistors * 100


def fit_densities(freq, target, shapes):
    """Non-negative weights of the shapes (name: array) whose sum best matches target, in relative terms."""
    target = np.asarray(target, dtype=float)
    names = list(shapes)
    matrix = np.stack([np.asarray(shapes[name], dtype=float) for name in names], axis=1)
    if np.any(target <= 0) or not np.all(np.isfinite(matrix)) or not np.all(np.isfinite(target)):
        raise measure.MeasureError("the noise spectra must be finite and the target positive")
    weights, _ = nnls(matrix / target[:, None], np.ones_like(target))
    misfit = float(np.max(np.abs(matrix @ weights / target - 1)))
    return dict(zip(names, weights)), misfit


# event detection

def detect_steps(time, signal, threshold, window):
    """Steps in a record: the mean over the next window less the mean over the last one passes +-threshold.

    The two windows average the noise down and ignore the servo's slow droop after each step. Returns
    (time, direction) at the largest difference of each run beyond the threshold, +1 for a rise.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape or len(time) < 2 or np.any(np.diff(time) <= 0):
        raise measure.MeasureError("the record must be one rising time axis and one signal of the same length")
    if not np.all(np.isfinite(signal)):
        raise measure.MeasureError("the record holds a value that is not finite")
    if not (threshold > 0 and window > 0) or time[-1] - time[0] < 4 * window:
        raise measure.MeasureError("the threshold and the window must be positive, and the record four windows long")
    step = window / 20
    grid = np.arange(time[0], time[-1], step)
    total = np.concatenate(([0.0], np.cumsum(np.interp(grid, time, signal))))
    # difference[k] belongs to grid[k + 20]: the mean of the 20 samples from there less that of the 20 before
    difference = (total[40:] - 2 * total[20:-20] + total[:-40]) / 20
    level = np.where(difference > threshold, 1, np.where(difference < -threshold, -1, 0))
    changes = np.flatnonzero(np.diff(np.concatenate(([0], level, [0]))) != 0)
    steps = []
    for first, last in zip(changes[:-1], changes[1:]):
        if level[first] != 0:
            peak = first + int(np.argmax(np.abs(difference[first:last])))
            steps.append((float(grid[peak + 20]), int(level[first])))
    return steps


def match_steps(found, applied, window):
    """Pair each applied step with the nearest found step of the same direction within window seconds.

    Returns (pairs, steps missed, false steps).
    """
    pairs, used = [], set()
    for t_applied, direction in applied:
        near = [(abs(t_found - t_applied), number) for number, (t_found, sense) in enumerate(found)
                if number not in used and sense == direction and abs(t_found - t_applied) <= window]
        if near:
            number = min(near)[1]
            used.add(number)
            pairs.append(((t_applied, direction), found[number]))
    return pairs, len(applied) - len(pairs), len(found) - len(used)


# netlists and decks

def read_values(path, names):
    """Values printed by ngspice as 'name = value' lines, all of names required."""
    values = {}
    for line in measure._lines(path):
        name, equals, value = line.strip().partition(" = ")
        if equals:
            try:
                values[name.strip().lower()] = float(value.split()[0])
            except (ValueError, IndexError):
                raise measure.MeasureError(f"{path}: not a number: {line[:60]!r}") from None
    missing = [name for name in names if name.lower() not in values]
    if missing:
        raise measure.MeasureError(f"{path}: no value for {', '.join(missing)}")
    result = {name: values[name.lower()] for name in names}
    bad = [name for name, value in result.items() if not math.isfinite(value)]
    if bad:
        raise measure.MeasureError(f"{path}: {', '.join(bad)} not finite")
    return result


def find_elements(text, model, first, second):
    """Instance lines of a kit device between two nets, each net given as a regular expression.

    Capacitors (cap_cmim) have two terminals and the resistors a third for the substrate. Returns the
    instances' parameter words.
    """
    terminals = 2 if model.startswith("cap") else 3
    found = []
    for line in text.splitlines():
        words = line.split()
        if len(words) <= terminals + 1 or words[terminals + 1].lower() != model or not words[0].lower().startswith("x"):
            continue
        nets = [net.lower() for net in words[1:3]]
        if (re.search(first, nets[0]) and re.search(second, nets[1])) or \
                (re.search(first, nets[1]) and re.search(second, nets[0])):
            found.append(" ".join(words[terminals + 2:]))
    return found


def channel_body(netlist):
    """The channel's own subcircuits without their includes, which the netlist under test replaces,
    and the differentiator's where that netlist has none"""
    lines = (ROOT / "spice/channel.spice").read_text().splitlines()
    body = [line for line in lines if not line.lower().startswith(".include")]
    if not re.search(r"^\s*\.subckt\s+differentiator\s", Path(netlist).read_text(), re.I | re.M):
        body += (ROOT / "spice/differentiator.spice").read_text().splitlines()
    return "\n".join(body)


PASSIVES = {  # name: (kit device, net, net, text that holds it)
    "c_int": ("cap_cmim", r"^csaout$", r"^in$", "netlist"),
    "c_s": ("cap_cmim", r"(^|[._])hold_plate$", r"^vss$", "netlist"),
    "c_d": ("cap_cmim", r"^csaout$", r"^inn$", "differentiator"),
    "c_f": ("cap_cmim", r"^out$", r"^inn$", "differentiator"),
    "r_f": ("rppd", r"^out$", r"^inn$", "differentiator"),
}


def passives_deck(header, netlist):
    texts = {"netlist": Path(netlist).read_text(),
             "differentiator": (ROOT / "spice/differentiator.spice").read_text()}
    lines = ["* Lizard-Ohm model bench: the channel's capacitors and feedback resistor alone",
             f".include {header}"]
    control = [".control", "op"]
    for name, (model, first, second, source) in PASSIVES.items():
        found = find_elements(texts[source], model, first, second)
        if not found:
            raise measure.MeasureError(f"no {model} between {first} and {second} for {name}")
        lines.append(f"v_{name} p_{name} 0 dc 0.7 ac 1")
        lines.append(f"v_{name}_return m_{name} 0 dc 0.6")
        bulk = "" if model.startswith("cap") else " 0"
        for number, words in enumerate(found):
            lines.append(f"x_{name}_{number} p_{name} m_{name}{bulk} {model} {words}")
    control += ["let r_f = -0.1 / i(v_r_f)", "print r_f > passives.txt", "ac lin 1 100k 100k"]
    for name in PASSIVES:
        if name.startswith("c_"):
            control += [f"let {name} = imag(-i(v_{name})) / (2 * pi * 100e3)", f"print {name} >> passives.txt"]
    return "\n".join(lines + control + [".endc", ".end", ""])


def channel_deck(header, netlist, title, control, boost=False, klu=False, source="ipore vcm in dc {idc} ac 1"):
    """The ac bench's circuit (the channel at 100 pA DC, pore model, VCM's source impedance, 2 pF load)."""
    return "\n".join([
        f"* Lizard-Ohm model bench: {title}",
        f".include {header}",
        f".include {netlist}",
        channel_body(netlist),
        f".param idc={IDC:g}",
        ".option klu" if klu else "* no KLU: it breaks .noise, and with it the operating point at ss_cold fell back to a transient",
        f".include {ROOT}/benches/operating_point.spice",
        f".include {ROOT}/benches/fixture.spice",
        f".include {ROOT}/benches/supplies.spice",
        source,
        "vpd pdin 0 0",
        "vrst rst 0 0",
        "vboost boost 0 {vdd}" if boost else "vboost boost 0 0",
        "xchannel vdd 0 in out vcm ibias pdin rst boost 0 channel",
        f".include {ROOT}/benches/op_aid.spice",
        ".control", *control, ".endc", ".end", ""])


def operating_point_control(output):
    probes = " ".join(f"@n.{path}.nsg13_lv_nmos[gm]" for path in DEVICES.values())
    return ["op", f"print {probes} > {output}"]


def ac_control(output, start=10, stop=100e6):
    return [f"ac dec 50 {start:g} {stop:g}", "set wr_singlescale",
            f"wrdata {output} " + " ".join(f"v({node})" for node in CHANNEL_NODES)]


def model_card(parameters):
    words = " ".join(f"{name}={value:.6g}" for name, value in parameters.items())
    return f".model channel_model lizard_ohm {words}"


def model_deck(parameters, title, control, temp, source="ipore vcm in dc {idc} ac 1", boost=False):
    """The model in the ac bench's fixture: pore model, VCM through 1 kOhm, 2 pF on OUT."""
    return "\n".join([
        f"* Lizard-Ohm model: {title}",
        model_card(parameters),
        f".param idc={IDC:g}",
        f".temp {temp:g}",
        "vvcm vcm_source 0 0.65",
        "rvcm vcm_source vcm 1k",
        "rpore in vcm 10g",
        "cpore in vcm 1p",
        "cload out 0 2p",
        source,
        f"vboost boost 0 {1.2 if boost else 0}",
        "nchannel in out vcm boost channel_model",
        ".control", f"pre_osdi {OSDI}", *control, ".endc", ".end", ""])


def write_spiceinit(folder):
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    for name in KIT_OSDI:
        library = kit / f"{name}.osdi"
        if not library.is_file():
            raise measure.MeasureError(f"{library}: no such file")
        lines.append(f"osdi {library}")
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def run_deck(folder, name, text):
    """Run one deck with ngspice in folder; a failed run or an operating point from the transient fallback raises."""
    (folder / f"{name}.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    errors = [line for line in log.splitlines() if line.lower().startswith("error")]
    if done.returncode != 0 or errors:
        raise measure.MeasureError(f"ngspice failed on {name}.sp: {(errors or ['exit code %d' % done.returncode])[0]}")
    measure.settled_operating_point(log, f"{name}.sp")
    return log


def read_channel_ac(path):
    table = measure.read_table(path, 1 + 2 * len(CHANNEL_NODES))
    freq = table[:, 0]
    voltages = {node: table[:, 1 + 2 * k] + 1j * table[:, 2 + 2 * k] for k, node in enumerate(CHANNEL_NODES)}
    return freq, voltages


def response_figures(freq, transimpedance):
    low, high, reference = measure.corners(freq, np.abs(transimpedance), REFERENCE_HZ)
    if low is None or high is None:
        raise measure.MeasureError("the response has no -3 dB point on one side of 100 kHz")
    return {"bw_mhz": high / 1e6, "zt_mohm": reference / 1e6, "hp_khz": low / 1e3}


# extraction

def servo_admittance(freq, nodes, c_int, c_in):
    """The servo's transadmittance from CSAOUT to IN, from the current balance at IN in the AC run.

    IN takes the unit pore current, the pore model, C_int (with its 10 GOhm aid), the CSA's input
    capacitance and the servo; the servo's share is what the others leave.
    """
    s = 2j * np.pi * freq
    v_in, v_csaout, v_vcm = nodes["in"], nodes["xchannel.csaout"], nodes["vcm"]
    pore = 1e-10 + s * 1e-12
    known = 1 + pore * (v_vcm - v_in) + (s * c_int + 1e-10) * (v_csaout - v_in) - s * c_in * v_in
    return -known / (v_csaout - v_vcm)


def small_signal(freq, nodes, passives, g_m1):
    """CSA load and output conductance, input capacitance, the differentiator's input and OTA."""
    s = 2j * np.pi * freq
    v_out, v_csaout, v_inn, v_in, v_vcm = (nodes[node] for node in CHANNEL_NODES)
    c_int, c_d, c_f, r_f = (passives[name] for name in ("c_int", "c_d", "c_f", "r_f"))

    # current balance at CSAOUT: what the CSA's transconductance drives beyond C_d and C_int
    own = (g_m1 * (v_vcm - v_in) - s * c_d * (v_csaout - v_inn) - (s * c_int + 1e-10) * (v_csaout - v_in)) / v_csaout
    c_l = capacitance(freq, own, CSA_LOAD_BAND, "CSA load")
    g_out = positive(band_median(freq, own.real, CSA_CONDUCTANCE_BAND, "CSA output conductance"),
                     "CSA output conductance")

    # IN above the servo's band, where the CSA's input capacitance carries what C_int and the pore do not
    pore = 1e-10 + s * 1e-12
    c_in = capacitance(freq, (1 + (s * c_int + 1e-10) * (v_csaout - v_in) + pore * (v_vcm - v_in)) / v_in,
                       INPUT_BAND, "CSA input")

    # the differentiator's virtual ground and its OTA, loaded as in the channel
    c_inn = capacitance(freq, (s * c_d * (v_csaout - v_inn) + (1 / r_f + s * c_f) * (v_out - v_inn)) / v_inn,
                        VIRTUAL_GROUND_BAND, "differentiator input")
    a0_diff, gbw = single_pole(freq, (v_out - v_vcm) / (v_vcm - v_inn))
    return {"a0_csa": g_m1 / g_out, "c_in": c_in, "c_l": c_l, "c_inn": c_inn, "a0_diff": a0_diff, "gbw": gbw}


def extract(folder, header, netlist, temp):
    """Every model parameter from the block runs; returns (parameters, transistor figures, details)."""
    run_deck(folder, "passives", passives_deck(header, netlist))
    passives = read_values(folder / "passives.txt", list(PASSIVES))

    probes = [f"@n.{path}.nsg13_lv_nmos[gm]" for path in DEVICES.values()]
    run_deck(folder, "channel", channel_deck(header, netlist, "the channel's operating point and AC at 100 pA",
                                             operating_point_control("channel_op.txt") + ac_control("channel_ac.txt")))
    devices = dict(zip(DEVICES, read_values(folder / "channel_op.txt", probes).values()))
    freq, nodes = read_channel_ac(folder / "channel_ac.txt")
    transistors = response_figures(freq, nodes["out"])

    g_m1 = positive((devices["csa_pair_a"] + devices["csa_pair_b"]) / 2, "g_m1")
    parameters = {"g_m1": g_m1, **passives}
    parameters.update(small_signal(freq, nodes, passives, g_m1))

    # servo: its transadmittance in both gears, against its pairs' own transconductance
    normal = pi_admittance(freq, servo_admittance(freq, nodes, passives["c_int"], parameters["c_in"]), SERVO_BAND)
    run_deck(folder, "channel_boost", channel_deck(header, netlist, "the channel's AC at 100 pA with BOOST high",
                                                   ac_control("channel_boost_ac.txt", 10, 1e6), boost=True))
    freq_boost, nodes_boost = read_channel_ac(folder / "channel_boost_ac.txt")
    boosted = pi_admittance(freq_boost, servo_admittance(freq_boost, nodes_boost, passives["c_int"],
                                                         parameters["c_in"]), SERVO_BOOST_BAND)
    g_p = positive(devices["servo_proportional"], "G_p")
    g_i = positive(devices["servo_integral"], "G_i")
    n_att = g_p / normal[0]
    k_boost = math.sqrt(boosted[1] / normal[1])
    g_hold = normal[1] * n_att * passives["c_s"] / g_i
    # R_b adds the boosted proportional part: (g_hold K^2 g_i R_b) / N
    r_b = positive((boosted[0] - normal[0]) * n_att / (g_hold * k_boost ** 2 * g_i), "R_b")
    parameters.update({"g_p": g_p, "g_i": g_i, "g_hold": g_hold, "n_att": n_att, "k_boost": k_boost, "r_b": r_b})
    details = {"servo_w1_khz": normal[0] / passives["c_int"] / (2 * math.pi) / 1e3,
               "servo_wz_khz": normal[1] / normal[0] / (2 * math.pi) / 1e3,
               "boost_proportional_ratio": boosted[0] / normal[0]}

    # noise: the model's own sources fitted block by block to the transistors' output spectra
    run_deck(folder, "channel_noise", channel_deck(
        header, netlist, "the channel's output noise at 100 pA, device by device",
        [f"noise v(out) ipore {NOISE_SWEEP} 1", "setplot noise1", "set filetype=ascii", "write channel_noise.raw"],
        klu=False))
    names, values = read_raw(folder / "channel_noise.raw")
    if "frequency" not in names or "onoise_spectrum" not in names:
        raise measure.MeasureError("channel_noise.raw: no frequency or output spectrum")
    noise_freq, total = values[:, names.index("frequency")], values[:, names.index("onoise_spectrum")]
    blocks = block_spectra(names, values, NOISE_BLOCKS)
    densities, model_spectrum = noise_densities(folder, parameters, noise_freq, blocks, temp)
    parameters.update(densities)
    transistors["noise_pa"] = measure.noise_rms(noise_freq, total, *NOISE_BAND) / Z_T * 1e12
    # the model against the transistors without their operating-point aids, over the noise band
    reference = np.sqrt(total ** 2 - blocks["operating_point_aid"])
    inside = (noise_freq >= NOISE_BAND[0]) & (noise_freq <= NOISE_BAND[1])
    details["noise_misfit_pct"] = float(np.max(np.abs(model_spectrum[inside] / reference[inside] - 1))) * 100
    return parameters, transistors, details


def read_raw(path):
    """Names and values of an ngspice ASCII raw file of real vectors."""
    lines = measure._lines(path)
    try:
        variables = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [lines[start + k].split("\t")[2] for k in range(variables)]
        words = " ".join(lines[lines.index("Values:") + 1:]).split()
        values = np.array([float(word) for word in words]).reshape(points, variables + 1)[:, 1:]
    except (StopIteration, ValueError, IndexError) as error:
        raise measure.MeasureError(f"{path}: not an ASCII raw file of real vectors ({error})") from None
    if not np.all(np.isfinite(values)):
        raise measure.MeasureError(f"{path}: a value is not finite")
    return names, values


def block_spectra(names, values, blocks):
    """Output noise power spectra summed by block, from a noise plot's per-device spectra (onoise_DEVICE).

    A device's own spectrum is the entry whose name no other entry extends; its parts are dropped. Each
    device goes to the first of blocks' keys that its path holds, as in the noise breakdown.
    """
    spectra = {name[len("onoise_"):]: values[:, k] for k, name in enumerate(names)
               if name.startswith("onoise_") and name != "onoise_spectrum"}

    def part_of_another(name):
        return any(name[:cut] in spectra for cut, char in enumerate(name) if char in "_ ")

    power = {label: np.zeros(len(values)) for label in list(blocks.values()) + ["other"]}
    for device, spectrum in spectra.items():
        if part_of_another(device):
            continue
        power[measure.block_of(device, blocks)] += spectrum ** 2
    return power


def model_noise(folder, name, parameters, temp):
    control = [f"noise v(out) ipore {NOISE_SWEEP}", "setplot noise1",
               "set wr_singlescale", f"wrdata {name}.txt onoise_spectrum"]
    run_deck(folder, name, model_deck(parameters, f"output noise, {name}", control, temp))
    return measure.read_table(folder / f"{name}.txt", 2).T


def noise_densities(folder, parameters, freq, blocks, temp):
    """Noise densities of the model, block by block against the transistors' output spectra.

    Each of the model's sources is run alone at unit density, less the spectrum that stays with every
    source silent (R_f, the pore and VCM's source). Returns the densities and the model's spectrum.
    """
    silent = parameters | dict.fromkeys(NOISE_SOURCES, 0.0)
    base_freq, base = model_noise(folder, "noise_silent", silent, temp)
    if base_freq.shape != freq.shape or not np.allclose(base_freq, freq, rtol=1e-6):
        raise measure.MeasureError("the model's noise sweep does not match the transistors'")
    shapes = {}
    for name, source in NOISE_SOURCES.items():
        _, spectrum = model_noise(folder, f"noise_{source}", silent | {name: 1.0}, temp)
        shapes[name] = spectrum ** 2 - base ** 2

    groups = dict(NOISE_GROUPS)
    groups["rest"] = NOISE_REST
    targets = {label: blocks[label] for label in NOISE_GROUPS}
    targets["rest"] = sum(power for label, power in blocks.items()
                          if label not in NOISE_GROUPS and label not in NOISE_FIXED)
    weights = dict.fromkeys(NOISE_SOURCES, 0.0)
    for label, names in groups.items():
        fitted, _ = fit_densities(freq, targets[label], {name: shapes[name] for name in names})
        for name, weight in fitted.items():
            weights[name] += weight
    model = np.sqrt(base ** 2 + sum(weights[name] * shapes[name] for name in NOISE_SOURCES))
    return {name: math.sqrt(weight) for name, weight in weights.items()}, model


def bench():
    """The model command bench: block runs, parameters, and the model's AC beside the transistors'."""
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        temp = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as error:
        raise measure.MeasureError(f"the signoff environment is incomplete: {error}") from None
    for path in (OSDI, Path(header), Path(netlist)):
        if not path.is_file():
            raise measure.MeasureError(f"{path}: no such file")
    write_spiceinit(folder)

    parameters, transistors, details = extract(folder, header, netlist, temp)
    (folder / "parameters.json").write_text(json.dumps(parameters, indent=2) + "\n")

    run_deck(folder, "model_ac", model_deck(parameters, "AC at 100 pA", [
        "ac dec 50 10 100meg", "set wr_singlescale", "wrdata model_ac.txt v(out)",
        f"noise v(out) ipore {NOISE_SWEEP}", "setplot noise1", "wrdata model_noise.txt onoise_spectrum"], temp))
    freq, real, imag = measure.read_table(folder / "model_ac.txt", 3).T
    model = response_figures(freq, real + 1j * imag)
    noise_freq, noise_density = measure.read_table(folder / "model_noise.txt", 2).T
    model["noise_pa"] = measure.noise_rms(noise_freq, noise_density, *NOISE_BAND) / Z_T * 1e12

    figures = {"bw_error_pct": bandwidth_error(model["bw_mhz"], transistors["bw_mhz"])}
    for name in ("bw_mhz", "zt_mohm", "hp_khz", "noise_pa"):
        figures[f"model_{name}"] = model[name]
        figures[f"transistors_{name}"] = transistors[name]
    figures.update(details)
    figures.update({"g_m1_ms": parameters["g_m1"] * 1e3, "c_in_pf": parameters["c_in"] * 1e12,
                    "c_l_pf": parameters["c_l"] * 1e12, "c_inn_pf": parameters["c_inn"] * 1e12,
                    "gbw_mhz": parameters["gbw"] / 1e6, "n_att": parameters["n_att"],
                    "k_boost": parameters["k_boost"], "r_b_mohm": parameters["r_b"] / 1e6,
                    "e_n1_nv": parameters["e_n1"] * 1e9, "i_n_fa": parameters["i_n"] * 1e15})
    return figures


# translocation record

RECORD_SEED = 20
RECORD_LENGTH = 20e-3
RECORD_START = 1e-3            # the first event, after the servo has settled on the baseline
STEP = 500e-12
EDGE = 20e-9
MEAN_BASELINE_DWELL = 400e-6
MEAN_EVENT_DWELL = 100e-6
SHORTEST_DWELL = 20e-6
DETECTION_WINDOW = 2e-6
DETECTION_THRESHOLD = STEP * Z_T / 2
STEP_FIT_BEFORE = (-10e-6, -0.5e-6)   # line fits either side of each edge, inside the shortest dwell
STEP_FIT_AFTER = (1e-6, 10e-6)
MATCH_WINDOW = 5e-6
NOISE_RECORD_STEP = 100e-9     # the injected noise's sample interval, a Nyquist frequency of 5 MHz
NOISE_RECORD_SEED = 21
COMPARISON_LEAD = 50e-6        # the transistor stretch starts this long before the first event
COMPARISON_LENGTH = 200e-6


def translocation_events(seed=RECORD_SEED):
    """Event start and end times: exponential dwells with a floor, from a fixed seed."""
    generator = np.random.default_rng(seed)
    events, now = [], RECORD_START
    while True:
        length = max(generator.exponential(MEAN_EVENT_DWELL), SHORTEST_DWELL)
        if now + length + SHORTEST_DWELL > RECORD_LENGTH:
            return events
        events.append((now, now + length))
        now += length + max(generator.exponential(MEAN_BASELINE_DWELL), SHORTEST_DWELL)


def pore_source(events, start=0.0, stop=RECORD_LENGTH):
    """The pore current as a PWL source line, 100 pA with a 500 pA step for each event, over [start, stop)."""
    points = [(0.0, IDC)]
    for t_on, t_off in events:
        for edge, before, after in ((t_on, IDC, IDC + STEP), (t_off, IDC + STEP, IDC)):
            if start <= edge and edge + EDGE < stop:
                points += [(edge - start, before), (edge - start + EDGE, after)]
    points.append((stop - start, points[-1][1]))
    body = "\n".join(f"+ {t:.9e} {i:.4e}" for t, i in points)
    return f"ipore vcm in pwl(\n{body})"


def noise_current(freq, density, length, step, seed):
    """A seeded noise record whose one-sided density follows density(freq), white Gaussian noise shaped by FFT.

    Frequencies outside the given sweep take the density at its nearer end.
    """
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    if freq.shape != density.shape or np.any(density < 0) or not np.all(np.isfinite(density)):
        raise measure.MeasureError("the noise density must be finite and not negative")
    count = int(round(length / step))
    spectrum = np.fft.rfft(np.random.default_rng(seed).standard_normal(count))
    bins = np.fft.rfftfreq(count, step)
    # unit white samples at interval step have a one-sided density of 2 step
    shape = np.interp(np.log(bins[1:]), np.log(freq), density) / math.sqrt(2 * step)
    spectrum[0] = 0
    spectrum[1:] *= shape
    return np.arange(count) * step, np.fft.irfft(spectrum, count)


def band_rms(series, step, band):
    """RMS of a sampled record within a frequency band, from its periodogram."""
    series = np.asarray(series, dtype=float)
    if series.ndim != 1 or len(series) < 4 or not np.all(np.isfinite(series)):
        raise measure.MeasureError("the record must be one finite series")
    spectrum = np.fft.rfft(series)
    bins = np.fft.rfftfreq(len(series), step)
    inside = (bins >= band[0]) & (bins <= band[1])
    if not inside.any():
        raise measure.MeasureError("the band holds no frequency of the record")
    return math.sqrt(2 * np.sum(np.abs(spectrum[inside]) ** 2)) / len(series)


def header_temperature(header):
    found = re.search(r"^\.temp\s+(\S+)", Path(header).read_text(), re.MULTILINE | re.IGNORECASE)
    if not found:
        raise measure.MeasureError(f"{header}: no .temp line")
    return float(found.group(1))


def read_out(path):
    time, out = measure.read_table(path, 2).T
    return time, out


def step_figures(time, out, events):
    """Steps found against steps applied, and the error of each found step's size against 500 pA at 10 MOhm."""
    applied = sorted([(t, +1) for t, _ in events] + [(t, -1) for _, t in events])
    found = detect_steps(time, out, DETECTION_THRESHOLD, DETECTION_WINDOW)
    pairs, missed, false = match_steps(found, applied, MATCH_WINDOW)
    if not pairs:
        raise measure.MeasureError("no applied step was found")
    errors = np.array([direction * measure.step_size(time, out, t_applied + EDGE / 2, STEP_FIT_BEFORE, STEP_FIT_AFTER)
                       / Z_T / STEP - 1 for (t_applied, direction), _ in pairs])
    return {"steps_applied": len(applied), "steps_found": len(pairs), "steps_missed": missed, "false_steps": false,
            "amplitude_error_mean_pct": 100 * float(np.mean(errors)),
            "amplitude_error_rms_pct": 100 * float(np.sqrt(np.mean(errors ** 2))),
            "amplitude_error_max_pct": 100 * float(np.max(np.abs(errors)))}


def plot_comparison(path, model, transistors, source):
    try:
        import matplotlib
        matplotlib.use("Agg")
        from matplotlib import pyplot
    except ImportError:
        return False
    figure, (top, bottom) = pyplot.subplots(2, 1, sharex=True, figsize=(6.4, 4.2), dpi=100,
                                            gridspec_kw={"height_ratios": [1, 3]})
    top.plot(source[0] * 1e6, source[1] * 1e12, color="black", linewidth=1)
    top.set_ylabel("pore (pA)")
    for (time, out), label in ((transistors, "transistors"), (model, "model")):
        bottom.plot(time * 1e6, (out - out[0]) * 1e3, label=label, linewidth=1)
    bottom.set_xlabel("time (us)")
    bottom.set_ylabel("OUT change (mV)")
    bottom.legend(loc="lower right", frameon=False)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    pyplot.close(figure)
    return True


def child_seconds(before):
    after = os.times()
    return after.children_user + after.children_system - before.children_user - before.children_system


def record(run, out, plot):
    """20 ms of translocation steps on the model, and a short stretch of the same on the transistors."""
    run, out = run.resolve(), out.resolve()
    parameters_file = run / "parameters.json"
    for path in (OSDI, parameters_file, run / "header.spice", run / "cells.spice"):
        if not path.is_file():
            raise measure.MeasureError(f"{path}: no such file")
    parameters = json.loads(parameters_file.read_text())
    out.mkdir(parents=True, exist_ok=True)
    write_spiceinit(out)
    temp = header_temperature(run / "header.spice")
    events = translocation_events()
    (out / "pore.spice").write_text(pore_source(events) + "\n")

    # the channel's own noise, input-referred from the model's .noise, as a seeded current at IN,
    # because the model's noise sources are silent in a transient
    run_deck(out, "record_noise", model_deck(parameters, "input-referred noise", [
        "noise v(out) ipore dec 20 10 10meg", "setplot noise1", "set wr_singlescale",
        "wrdata record_noise.txt inoise_spectrum"], temp))
    time, current = noise_current(*measure.read_table(out / "record_noise.txt", 2).T, RECORD_LENGTH,
                                  NOISE_RECORD_STEP, NOISE_RECORD_SEED)
    np.savetxt(out / "noise_current.txt", np.column_stack((time, current)), fmt="%.7e")
    noise_source = "\n".join([
        "anoise %id([vcm in]) noise_file",
        f'.model noise_file filesource (file="{out / "noise_current.txt"}" amploffset=[0] amplscale=[1]',
        "+ timeoffset=0 timescale=1 timerelative=false amplstep=false)"])

    # the whole record on the model
    before = os.times()
    run_deck(out, "record", model_deck(parameters, "20 ms of translocation steps", [
        f"tran 20n {RECORD_LENGTH:g} 0 0.5u", "set wr_singlescale", "wrdata record_out.txt v(out)"], temp,
        source=f".include {out / 'pore.spice'}\n{noise_source}"))
    figures = step_figures(*read_out(out / "record_out.txt"), events)
    figures["model_run_s"] = child_seconds(before)

    # the same record without the noise: the difference is the record's own output noise
    run_deck(out, "record_quiet", model_deck(parameters, "20 ms of translocation steps without noise", [
        f"tran 20n {RECORD_LENGTH:g} 0 0.5u", "set wr_singlescale", "wrdata record_quiet.txt v(out)"], temp,
        source=f".include {out / 'pore.spice'}"))
    noisy, quiet = read_out(out / "record_out.txt"), read_out(out / "record_quiet.txt")
    grid = np.arange(0, RECORD_LENGTH, NOISE_RECORD_STEP)
    noise = np.interp(grid, *noisy) - np.interp(grid, *quiet)
    figures["record_noise_pa"] = band_rms(noise, NOISE_RECORD_STEP, NOISE_BAND) / Z_T * 1e12

    # the same input over a short stretch, on the model and on the transistors, both from the baseline
    start = events[0][0] - COMPARISON_LEAD
    window = [(t_on - start, t_off - start) for t_on, t_off in events if t_on < start + COMPARISON_LENGTH]
    stretch = pore_source(window, 0.0, COMPARISON_LENGTH)
    (out / "stretch.spice").write_text(stretch + "\n")
    control = [f"tran 10n {COMPARISON_LENGTH:g} 0 0.2u", "set wr_singlescale", "wrdata {name}.txt v(out)"]
    run_deck(out, "stretch_model", model_deck(parameters, "the comparison stretch", [
        line.format(name="stretch_model") for line in control], temp, source=f".include {out / 'stretch.spice'}"))
    before = os.times()
    run_deck(out, "stretch_transistors", channel_deck(
        run / "header.spice", run / "cells.spice", "the comparison stretch on the transistors",
        ["option reltol=1e-4"] + [line.format(name="stretch_transistors") for line in control],
        source=f".include {out / 'stretch.spice'}", klu=True))
    figures["transistor_run_s"] = child_seconds(before)
    model_stretch = read_out(out / "stretch_model.txt")
    transistor_stretch = read_out(out / "stretch_transistors.txt")
    common = np.linspace(0, COMPARISON_LENGTH, 2001)
    difference = (np.interp(common, *model_stretch) - model_stretch[1][0]) \
        - (np.interp(common, *transistor_stretch) - transistor_stretch[1][0])
    figures["stretch_difference_rms_mv"] = float(np.sqrt(np.mean(difference ** 2))) * 1e3
    figures["stretch_steps"] = 2 * len(window)

    times = [0.0]
    currents = [IDC]
    for t_on, t_off in window:
        times += [t_on, t_on + EDGE, t_off, t_off + EDGE]
        currents += [IDC, IDC + STEP, IDC + STEP, IDC]
    times.append(COMPARISON_LENGTH)
    currents.append(currents[-1])
    plotted = plot_comparison(plot, model_stretch, transistor_stretch, (np.array(times), np.array(currents)))
    lines = [f"{name} = {value:.6g}" for name, value in figures.items()]
    lines.append(f"plot = {plot}" if plotted else "plot = none, matplotlib is not installed")
    (out / "record.txt").write_text("\n".join(lines) + "\n")
    if not plotted:
        print("matplotlib is not installed, so no plot was made")
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lizard_ohm.model")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("bench", help="the model bench, run by signoff in SIGNOFF_DIR")
    record_parser = commands.add_parser("record", help="the 20 ms translocation record on the model")
    record_parser.add_argument("--run", type=Path, required=True,
                               help="a model bench's run folder, with parameters.json and its header and netlist")
    record_parser.add_argument("--out", type=Path, default=ROOT / "build/record")
    record_parser.add_argument("--plot", type=Path, default=ROOT / "doc/record.png")
    args = parser.parse_args(argv)
    try:
        if args.command == "bench":
            figures = bench()
        else:
            figures = record(args.run, args.out, args.plot)
    except (measure.MeasureError, OSError) as error:
        print(f"Error: {error}")
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
