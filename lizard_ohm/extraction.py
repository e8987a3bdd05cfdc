"""Merge the parallel fingers of an extracted netlist into multi-finger devices, named as in the schematic.

Magic extracts every finger of a transistor as a device of its own, which makes the drawn core
several times slower to simulate than its schematic. Fingers that share their gate, bulk, model,
length and the pair of source and drain nets are one transistor with ng fingers; their widths and
junction areas and perimeters add. Each merged transistor that matches exactly one transistor of the
flattened schematic by its nets takes that transistor's path as its name (xservo.xsink_out_0), so a
bench's device probes read the same device in both views. A resistor that alone matches one of the
schematic's by its nets takes that one's name too. Capacitors and every other line pass unchanged.

With --fold-floating, each floating conductor (a fill cell's poly, which signoff ties to ground through
1e15 ohm) is removed and its capacitors are folded into the capacitances between its neighbours, which is
exact for a node that only capacitors reach and leaves ngspice fewer nodes.

With --gates INSTANCE NETLIST, one instance of the schematic is simulated from its gate netlist: its
extracted transistors and the capacitors on its inner nets are replaced by the instance itself, its
netlist (the routed sequencer's, with the flow's wire capacitances) and the kit cells that this uses.
The macro's step bench needs it: with the sequencer's extracted transistors, every integration method
that was tried stalled ngspice at a clock edge at some corner.
"""

import argparse
import os
import re
import sys
from collections import defaultdict
from pathlib import Path

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
MOSFETS = ("sg13_lv_nmos", "sg13_lv_pmos")
RESISTORS = ("rppd", "rhigh")
ADDED = ("w", "ad", "as", "pd", "ps")
SMALLEST = 1e-18  # Magic writes no smaller capacitor
KIT_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


class ExtractionError(ValueError):
    """A netlist that can't be merged: a device line without the values that merging needs."""


def value(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpfa])?", text.strip().lower())
    if not match:
        raise ExtractionError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * SCALE.get(match.group(2) or "", 1.0)


def parse_device(line):
    """(name, nodes, model, parameters) of an X line, or None for any other line."""
    words = line.split()
    if not words or not words[0].upper().startswith("X") or words[-1].count("=") == 0:
        return None
    positional = [word for word in words if "=" not in word]
    parameters = dict(word.split("=", 1) for word in words if "=" in word)
    return positional[0], positional[1:-1], positional[-1], parameters


def strip_comment(line):
    return re.split(r"\s[;$]", " " + line, maxsplit=1)[0].strip()


def read_subcircuits(paths):
    """{name: (ports, [(instance, nets, master)])} of every .subckt in the files."""
    subcircuits, current = {}, None
    for path in paths:
        for raw in Path(path).read_text().splitlines():
            line = strip_comment(raw)
            words = line.split()
            if not words or line.startswith("*"):
                continue
            if words[0].lower() == ".subckt":
                current = words[1]
                subcircuits[current] = (words[2:], [])
            elif words[0].lower() == ".ends":
                current = None
            elif current and words[0].upper().startswith("X"):
                positional = [word for word in words if "=" not in word]
                parameters = dict(word.split("=", 1) for word in words if "=" in word)
                subcircuits[current][1].append((words[0], positional[1:-1], positional[-1], parameters))
    return subcircuits


def flatten(subcircuits, top, models=MOSFETS):
    """The schematic's devices of the models below top: (path, nets as extracted, model, l), with Magic's net names
    in lower case, as nets are compared."""
    found = []

    def walk(name, nets, prefix):
        ports, instances = subcircuits[name]
        mapping = dict(zip(ports, nets))
        for instance, connections, master, parameters in instances:
            local = [mapping.get(net, f"{prefix}{net}") for net in connections]
            if master in models:
                found.append((f"{prefix.replace('_', '.') if prefix else ''}{instance}".lower(), [net.lower() for net in local],
                              master, parameters.get("l", "")))
            elif master in subcircuits:
                walk(master, local, f"{prefix}{instance.lower()}_")

    ports = subcircuits[top][0]
    walk(top, ports, "")
    return found


def schematic_names(subcircuits, top):
    """{(model, gate, bulk, {drain, source}, l): path} for the transistors whose nets no other shares."""
    names, seen = {}, set()
    for path, (drain, gate, source, bulk), model, length in flatten(subcircuits, top):
        key = (model, gate, bulk, frozenset((drain, source)), value(length))
        if key in seen:
            names.pop(key, None)
        else:
            names[key] = path
            seen.add(key)
    return names


def resistor_names(subcircuits, top):
    """{(model, {end, end}, body): path} for the schematic's resistors whose nets no other shares."""
    names, seen = {}, set()
    for path, (first, second, body), model, _ in flatten(subcircuits, top, RESISTORS):
        key = (model, frozenset((first, second)), body)
        if key in seen:
            names.pop(key, None)
        else:
            names[key] = path
            seen.add(key)
    return names


def name_resistors(lines, names):
    """Each extracted resistor whose nets match one of the schematic's alone takes that one's path as its name,
    as a merged transistor does, numbered where the drawing splits it into parallel parts (xdiff.xr3_0 and
    xdiff.xr3_1); a resistor drawn in series segments (R_f's serpentine) matches none."""
    keys = []
    for line in lines:
        device = parse_device(line)
        keys.append((device[2], frozenset(net.lower() for net in device[1][:2]), device[1][2].lower())
                    if device and device[2] in RESISTORS and len(device[1]) == 3 else None)
    result, count, used = [], 0, {}
    for line, key in zip(lines, keys):
        path = names.get(key) if key else None
        if path:
            label = f"X{path[1:] if path.startswith('x') else path}"
            if keys.count(key) > 1:
                used[key] = used.get(key, -1) + 1
                label += f"_{used[key]}"
            line = f"{label} {line.split(None, 1)[1]}"
            count += 1
        result.append(line)
    return result, count


def merge(lines, names=None):
    merged, order, others = {}, [], []
    for line in lines:
        device = parse_device(line)
        if device is None or device[2] not in MOSFETS:
            others.append(line)
            continue
        name, nodes, model, parameters = device
        if len(nodes) != 4 or any(key not in parameters for key in ADDED + ("l",)):
            raise ExtractionError(f"a transistor without its four nets or its geometry: {line.strip()[:80]}")
        drain, gate, source, bulk = nodes
        key = (model, gate, bulk, frozenset((drain, source)), parameters["l"], parameters.get("pre_layout", ""))
        values = {item: value(parameters[item]) for item in ADDED}
        fingers = int(value(parameters.get("ng", "1")))
        if key not in merged:
            merged[key] = {"nodes": nodes, "values": values, "ng": fingers, "l": parameters["l"], "rest": parameters}
            order.append(key)
            continue
        entry = merged[key]
        if entry["nodes"][0] != drain:
            values["ad"], values["as"], values["pd"], values["ps"] = values["as"], values["ad"], values["ps"], values["pd"]
        for item in ADDED:
            entry["values"][item] += values[item]
        entry["ng"] += fingers
    devices = []
    for index, key in enumerate(order):
        entry = merged[key]
        extra = " ".join(f"{name}={text}" for name, text in entry["rest"].items() if name not in ADDED + ("l", "ng"))
        geometry = " ".join(f"{item}={entry['values'][item]:.6g}" for item in ADDED)
        path = (names or {}).get((key[0], key[1].lower(), key[2].lower(), frozenset(net.lower() for net in key[3]), value(entry["l"])))
        label = f"X{path[1:] if path.startswith('x') else path}" if path else f"Xm{index}"
        devices.append(f"{label} {' '.join(entry['nodes'])} {key[0]} {geometry} l={entry['l']} ng={entry['ng']} {extra}".rstrip() + "\n")
    ends = next((index for index, line in enumerate(others) if line.strip().lower().startswith(".ends")), None)
    if ends is None:
        raise ExtractionError("the netlist has no .ends")
    return others[:ends] + devices + others[ends:], len(merged)


def fold_floating(lines):
    """The netlist without its floating conductors: each node that only capacitors and its Rfloat tie
    reach is eliminated, and its capacitors C_i to neighbours i become C_i * C_j / sum(C) between
    every pair of them."""
    floating = {line.split()[1] for line in lines if line.startswith("Rfloat")}
    pairs, kept = defaultdict(float), []
    for line in lines:
        words = line.split()
        if line.startswith("Rfloat"):
            continue
        if words and words[0].upper().startswith("C") and (words[1] in floating or words[2] in floating):
            pairs[frozenset(words[1:3])] += value(words[3])
            continue
        if any(word in floating for word in words[1:]):
            raise ExtractionError(f"a floating node reaches more than capacitors: {line.strip()[:80]}")
        kept.append(line)
    for node in sorted(floating):
        neighbours = {next(iter(pair - {node})): farads for pair, farads in pairs.items() if node in pair and len(pair) == 2}
        for other in neighbours:
            del pairs[frozenset((node, other))]
        total = sum(neighbours.values())
        names = sorted(neighbours)
        for index, first in enumerate(names):
            for second in names[index + 1:]:
                pairs[frozenset((first, second))] += neighbours[first] * neighbours[second] / total
    folded = [f"Cf{index} {' '.join(sorted(pair))} {farads:.6g}\n" for index, (pair, farads) in
              enumerate(sorted(pairs.items(), key=lambda item: sorted(item[0]))) if len(pair) == 2 and farads >= SMALLEST]
    ends = max(index for index, line in enumerate(kept) if line.strip().lower().startswith(".ends"))
    return kept[:ends] + folded + kept[ends:], len(floating)


def subcircuit_texts(text):
    """{name: text} of every .subckt in a netlist"""
    return {match.group(1): match.group(0) + "\n" for match in
            re.finditer(r"^\.subckt\s+(\S+).*?^\.ends\b.*?$", text, re.M | re.S | re.I)}


def with_gates(lines, subcircuits, top, instance, netlist, kit):
    """The extraction with one instance of top simulated from its gate netlist"""
    for path in (netlist, kit):
        if not Path(path).is_file():
            raise ExtractionError(f"{path}: no such file")
    instances = subcircuits[top][1]
    nets = next((nets for name, nets, *_ in instances if name == instance), None)
    if nets is None:
        raise ExtractionError(f"no instance {instance} in {top}")
    others = {net.lower() for name, found, *_ in instances if name != instance for net in found}
    own, prefix = {net.lower() for net in nets} - others, instance.lower() + "_"
    gates = subcircuit_texts(Path(netlist).read_text())
    if len(gates) != 1:
        raise ExtractionError(f"{netlist}: one .subckt expected")
    (name, text), = gates.items()
    library = subcircuit_texts(Path(kit).read_text())
    cells = sorted({line.split()[-1] for line in text.splitlines() if line[:1] in "Xx"})
    missing = [cell for cell in cells if cell not in library]
    if missing:
        raise ExtractionError(f"{netlist}: no kit cell {' '.join(missing)}")

    kept, nodes = [], set()
    for line in lines:
        words = line.split()
        device = parse_device(line)
        if device and any(node.lower().startswith(prefix) or node.lower() in own for node in device[1]):
            continue
        if words and words[0][0] in "Cc" and any(node.lower().startswith(prefix) for node in words[1:3]):
            continue
        nodes.update(words[1:])
        kept.append(line)
    named = {node.lower(): node for node in nodes}
    if any(net.lower() not in named for net in nets):
        raise ExtractionError(f"the extraction has no net {' '.join(net for net in nets if net.lower() not in named)}")
    ends = next(index for index, line in enumerate(kept) if line.strip().lower().startswith(".ends"))
    call = f"{instance} {' '.join(named[net.lower()] for net in nets)} {name}\n"
    return kept[:ends] + [call] + kept[ends:ends + 1] + [text] + [library[cell] for cell in cells] + kept[ends + 1:]


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m lizard_ohm.extraction", description=__doc__.splitlines()[0])
    parser.add_argument("extracted", type=Path)
    parser.add_argument("merged", type=Path)
    parser.add_argument("top")
    parser.add_argument("schematics", nargs="+")
    parser.add_argument("--fold-floating", action="store_true", help="fold floating conductors into their neighbours")
    parser.add_argument("--gates", nargs=2, metavar=("INSTANCE", "NETLIST"),
                        help="simulate an instance of the schematic from its gate netlist")
    arguments = parser.parse_args(argv[1:])
    source, target, top, schematics = arguments.extracted, arguments.merged, arguments.top, arguments.schematics
    try:
        for path in [source, *map(Path, schematics)]:
            if not path.is_file():
                raise ExtractionError(f"{path}: no such file")
        lines = source.read_text().splitlines(keepends=True)
        if any(line.startswith("+") for line in lines):
            raise ExtractionError(f"{source}: continuation lines are not read")
        subcircuits = read_subcircuits(schematics)
        if top not in subcircuits:
            raise ExtractionError(f"no .subckt {top} in the schematics")
        folded = 0
        if arguments.fold_floating:
            lines, folded = fold_floating(lines)
        merged, count = merge(lines, schematic_names(subcircuits, top))
        merged, resistors = name_resistors(merged, resistor_names(subcircuits, top))
        labels = [line.split()[0].lower() for line in merged if line[:1] in "Xx"]
        if len(labels) != len(set(labels)):
            raise ExtractionError(f"two devices named {next(label for label in labels if labels.count(label) > 1)}")
        named = sum(1 for line in merged if line.startswith("X") and not line.startswith("Xm") and parse_device(line) and parse_device(line)[2] in MOSFETS)
        if arguments.gates:
            root = os.environ.get("PDK_ROOT")
            if not root:
                raise ExtractionError("PDK_ROOT is not set")
            merged = with_gates(merged, subcircuits, top, *arguments.gates, Path(root) / KIT_CELLS)
    except ExtractionError as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    target.write_text(f"* {source.name} with its parallel fingers merged, generated by python3 -m lizard_ohm.extraction\n" + "".join(merged))
    print(f"{target}: {count} transistors, {named} named as in the schematic, {resistors} resistors named"
          + (f", {folded} floating conductors folded" if folded else "")
          + (f", {arguments.gates[0]} from {arguments.gates[1]}" if arguments.gates else ""))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
