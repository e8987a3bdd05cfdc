"""Merge the parallel fingers of an extracted netlist into multi-finger devices, named as in the schematic.

Magic extracts every finger of a transistor as a device of its own, which makes the drawn core
several times slower to simulate than its schematic. Fingers that share their gate, bulk, model,
length and the pair of source and drain nets are one transistor with ng fingers; their widths and
junction areas and perimeters add. Each merged transistor that matches exactly one transistor of the
flattened schematic by its nets takes that transistor's path as its name (xservo.xsink_out_0), so a
bench's device probes read the same device in both views. Capacitors, resistors and every other line
pass unchanged.
"""

import re
import sys
from pathlib import Path

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
MOSFETS = ("sg13_lv_nmos", "sg13_lv_pmos")
ADDED = ("w", "ad", "as", "pd", "ps")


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


def flatten(subcircuits, top):
    """The schematic's transistors below top: (path, nets as extracted, model, l), with Magic's net names."""
    found = []

    def walk(name, nets, prefix):
        ports, instances = subcircuits[name]
        mapping = dict(zip(ports, nets))
        for instance, connections, master, parameters in instances:
            local = [mapping.get(net, f"{prefix}{net}") for net in connections]
            if master in MOSFETS:
                found.append((f"{prefix.replace('_', '.') if prefix else ''}{instance}".lower(), local, master, parameters.get("l", "")))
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
        path = (names or {}).get((key[0], key[1], key[2], key[3], value(entry["l"])))
        label = f"X{path[1:] if path.startswith('x') else path}" if path else f"Xm{index}"
        devices.append(f"{label} {' '.join(entry['nodes'])} {key[0]} {geometry} l={entry['l']} ng={entry['ng']} {extra}".rstrip() + "\n")
    ends = next((index for index, line in enumerate(others) if line.strip().lower().startswith(".ends")), None)
    if ends is None:
        raise ExtractionError("the netlist has no .ends")
    return others[:ends] + devices + others[ends:], len(merged)


def main(argv):
    if len(argv) < 5:
        print("usage: python3 -m lizard_ohm.extraction EXTRACTED MERGED TOP SCHEMATIC...", file=sys.stderr)
        return 2
    source, target, top, schematics = Path(argv[1]), Path(argv[2]), argv[3], argv[4:]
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
        merged, count = merge(lines, schematic_names(subcircuits, top))
    except ExtractionError as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    named = sum(1 for line in merged if line.startswith("X") and not line.startswith("Xm") and parse_device(line) and parse_device(line)[2] in MOSFETS)
    target.write_text(f"* {source.name} with its parallel fingers merged, generated by python3 -m lizard_ohm.extraction\n" + "".join(merged))
    print(f"{target}: {count} transistors, {named} named as in the schematic")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
