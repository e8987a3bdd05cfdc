"""A routed gate-level Verilog netlist as a SPICE subcircuit of the kit's standard cells."""

import argparse
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

KIT_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell"
SUPPLIES = ("VDD", "VSS")


class GateLevelError(ValueError):
    """A netlist or cell library that can't be converted: garbled, unknown or unsupported."""


@dataclass
class Cell:
    pins: list
    outputs: set = field(default_factory=set)
    devices: int = 0


@dataclass
class Instance:
    cell: str
    name: str
    connections: dict


@dataclass
class Module:
    name: str
    ports: list
    buses: dict
    instances: list
    aliases: list


# kit library

def read_library(spice_path, verilog_path):
    """The kit's cells: SPICE pin order, device count and, from the Verilog models, output pins."""
    cells = {}
    current = None
    text = Path(spice_path).read_text(errors="replace").replace("\n+", " ")
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = Cell(pins=words[2:])
            cells[words[1]] = current
        elif keyword == ".ends":
            current = None
        elif current is not None and keyword[0] in "xmdrcq":
            current.devices += 1
    if not cells:
        raise GateLevelError(f"{spice_path}: no subcircuits")

    verilog = _strip_comments(Path(verilog_path).read_text(errors="replace"))
    for name, body in re.findall(r"\bmodule\s+(\w+)\b(.*?)\bendmodule\b", verilog, re.S):
        if name in cells:
            for names in re.findall(r"\boutput\b([^;]*);", body):
                cells[name].outputs.update(re.findall(r"\w+", names))
    return cells


def kit_library():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise GateLevelError("PDK_ROOT is not set")
    base = Path(root) / KIT_CELLS
    spice, verilog = base / "spice/sg13g2_stdcell.spice", base / "verilog/sg13g2_stdcell.v"
    for path in (spice, verilog):
        if not path.is_file():
            raise GateLevelError(f"{path}: no such file")
    return read_library(spice, verilog)


# Verilog

def _strip_comments(text):
    return re.sub(r"//[^\n]*|/\*.*?\*/|\(\*.*?\*\)", " ", text, flags=re.S)


TOKEN = re.compile(r"\s*(?:(\\\S+)|([A-Za-z_][\w$]*)|(\d+'[bBhHdD][0-9a-fA-FxXzZ_]+|\d+)|([().,;\[\]:{}=]))")


def _tokens(text):
    position = 0
    text = text.rstrip()
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            line = text.count("\n", 0, position) + 1
            raise GateLevelError(f"line {line}: cannot read {text[position:position + 30].strip()!r}")
        escaped, word, number, symbol = match.groups()
        if escaped:
            yield ("name", escaped[1:])
        elif word:
            yield ("name", word)
        elif number:
            yield ("number", number)
        else:
            yield ("symbol", symbol)
        position = match.end()


def _statements(text):
    statement = []
    for token in _tokens(_strip_comments(text)):
        if token == ("symbol", ";"):
            yield statement
            statement = []
        elif token == ("name", "endmodule") and not statement:
            yield [token]
        else:
            statement.append(token)
    if statement:
        raise GateLevelError(f"statement without ';': {_show(statement)}")


def _show(statement):
    return " ".join(value for _, value in statement)[:80]


def _range(statement, start):
    """A [msb:lsb] at start as (msb, lsb), or None, and the position after it."""
    if statement[start:start + 1] != [("symbol", "[")]:
        return None, start
    parts = statement[start + 1:start + 5]
    if len(parts) != 4 or parts[0][0] != "number" or parts[1] != ("symbol", ":") \
            or parts[2][0] != "number" or parts[3] != ("symbol", "]"):
        raise GateLevelError(f"unreadable range in: {_show(statement)}")
    return (int(parts[0][1]), int(parts[2][1])), start + 5


def _net(tokens, statement):
    """One connection: a scalar, a bit of a bus or a constant. Part selects and concatenations are refused."""
    if len(tokens) == 1 and tokens[0][0] == "name":
        return tokens[0][1]
    if len(tokens) == 1 and tokens[0][0] == "number":
        constant = tokens[0][1].lower().replace("_", "")
        if constant in ("1'b0", "1'b1"):
            return constant
        raise GateLevelError(f"constant {tokens[0][1]} in: {_show(statement)}")
    if len(tokens) == 4 and tokens[0][0] == "name" and tokens[1] == ("symbol", "[") \
            and tokens[2][0] == "number" and tokens[3] == ("symbol", "]"):
        return f"{tokens[0][1]}[{tokens[2][1]}]"
    raise GateLevelError(f"only scalars, single bits and constants can be connected: {_show(statement)}")


def _instance(statement):
    if len(statement) < 4 or statement[0][0] != "name" or statement[1][0] != "name" \
            or statement[2] != ("symbol", "(") or statement[-1] != ("symbol", ")"):
        raise GateLevelError(f"unreadable statement: {_show(statement)}")
    cell, name, body = statement[0][1], statement[1][1], statement[3:-1]
    connections = {}
    position = 0
    while position < len(body):
        if body[position] != ("symbol", ".") or position + 2 >= len(body) \
                or body[position + 1][0] != "name" or body[position + 2] != ("symbol", "("):
            raise GateLevelError(f"instance {name}: only named connections are read: {_show(statement)}")
        pin = body[position + 1][1]
        depth, end = 1, position + 3
        while end < len(body) and depth:
            depth += {("symbol", "("): 1, ("symbol", ")"): -1}.get(body[end], 0)
            end += 1
        if depth:
            raise GateLevelError(f"instance {name}: unbalanced parentheses")
        inner = body[position + 3:end - 1]
        if pin in connections:
            raise GateLevelError(f"instance {name}: pin {pin} connected twice")
        connections[pin] = _net(inner, statement) if inner else None
        position = end
        if position < len(body):
            if body[position] != ("symbol", ","):
                raise GateLevelError(f"instance {name}: expected ',' in: {_show(statement)}")
            position += 1
    return Instance(cell, name, connections)


def read_verilog(text):
    """The modules of a structural netlist: ports, buses, cell instances and plain assigns."""
    modules = {}
    current = None
    for statement in _statements(text):
        head = statement[0][1] if statement[0][0] == "name" else None
        if head == "module":
            if current is not None or len(statement) < 2 or statement[1][0] != "name":
                raise GateLevelError(f"unreadable module header: {_show(statement)}")
            ports = [value for kind, value in statement[2:] if kind == "name"]
            current = Module(statement[1][1], ports, {}, [], [])
        elif current is None:
            raise GateLevelError(f"statement outside a module: {_show(statement)}")
        elif head == "endmodule":
            modules[current.name] = current
            current = None
        elif head in ("input", "output", "inout", "wire"):
            bits, position = _range(statement, 1)
            names = statement[position:]
            if not names or any(kind != "name" for kind, _ in names[::2]) \
                    or any(token != ("symbol", ",") for token in names[1::2]):
                raise GateLevelError(f"unreadable declaration: {_show(statement)}")
            for _, name in names[::2]:
                if bits:
                    current.buses[name] = bits
                if head == "inout":
                    raise GateLevelError(f"inout port {name} is not supported")
        elif head == "assign":
            if ("symbol", "=") not in statement:
                raise GateLevelError(f"unreadable assign: {_show(statement)}")
            middle = statement.index(("symbol", "="))
            current.aliases.append((_net(statement[1:middle], statement), _net(statement[middle + 1:], statement)))
        else:
            current.instances.append(_instance(statement))
    if current is not None:
        raise GateLevelError(f"module {current.name} has no endmodule")
    if not modules:
        raise GateLevelError("no module in the netlist")
    return modules


# SPEF

CAP_UNITS = {"FF": 1e-15, "PF": 1e-12, "NF": 1e-9, "UF": 1e-6}


def read_spef(text):
    """Each net's total wire capacitance in farads, by its Verilog name."""
    unit = re.search(r"(?m)^\*C_UNIT\s+(\S+)\s+(\S+)\s*$", text)
    if not unit or unit[2].upper() not in CAP_UNITS:
        raise GateLevelError("SPEF without a readable *C_UNIT")
    try:
        scale = float(unit[1]) * CAP_UNITS[unit[2].upper()]
    except ValueError:
        raise GateLevelError(f"SPEF *C_UNIT {unit[1]} is not a number") from None

    names = {}
    section = re.search(r"(?ms)^\*NAME_MAP\s*$(.*?)(?=^\*(?!\d))", text)
    for line in (section[1].splitlines() if section else []):
        if line.strip():
            words = line.split()
            if len(words) != 2 or not re.fullmatch(r"\*\d+", words[0]):
                raise GateLevelError(f"SPEF name map line {line.strip()!r}")
            names[words[0]] = words[1]

    caps = {}
    for line in re.findall(r"(?m)^\*D_NET\b.*$", text):
        words = line.split()
        if len(words) != 3:
            raise GateLevelError(f"SPEF line {line!r}")
        if words[1].startswith("*") and words[1] not in names:
            raise GateLevelError(f"SPEF net {words[1]} is not in the name map")
        net = re.sub(r"\\(.)", r"\1", names.get(words[1], words[1]))
        try:
            caps[net] = float(words[2]) * scale
        except ValueError:
            raise GateLevelError(f"SPEF line {line!r}") from None
        if not caps[net] >= 0:
            raise GateLevelError(f"SPEF line {line!r}: negative capacitance")
    if not caps:
        raise GateLevelError("SPEF without *D_NET")
    return caps


# SPICE

def _spice_name(name):
    return re.sub(r"\W", "_", name)


def to_spice(module, cells, subcircuit, ports, wires=None):
    """The module as .subckt SUBCIRCUIT VDD VSS PORTS..., in the order given by ports (module port names),
    with each net's wire capacitance to VSS where wires gives it."""
    if sorted(ports) != sorted(module.ports):
        raise GateLevelError(f"ports {' '.join(ports)} do not match module {module.name}'s {' '.join(module.ports)}")
    for port in ports:
        if port in module.buses:
            raise GateLevelError(f"port {port} is a bus; the subcircuit takes scalar ports only")

    # nets joined by assign statements share one node
    parent = {}

    def root(net):
        while parent.get(net, net) != net:
            net = parent[net]
        return net

    def rank(net):
        return 2 if net in ("1'b0", "1'b1") else 1 if net in ports else 0

    for left, right in module.aliases:
        left, right = root(left), root(right)
        if left == right:
            continue
        keep, drop = (left, right) if rank(left) >= rank(right) else (right, left)
        if rank(drop):
            raise GateLevelError(f"assign joins {keep} and {drop}, which a subcircuit can't do without a device")
        parent[drop] = keep

    nodes = {"1'b0": "VSS", "1'b1": "VDD"} | {port: port.upper() for port in ports}
    taken = {node.lower(): net for net, node in nodes.items()}

    def node(net):
        net = root(net)
        if net not in nodes:
            bus = re.fullmatch(r"(.*)\[(\d+)\]", net)
            if bus and bus[1] in module.buses:
                low, high = sorted(module.buses[bus[1]])
                if not low <= int(bus[2]) <= high:
                    raise GateLevelError(f"{net} is outside the bus {bus[1]}")
            name = _spice_name(net)
            if name.lower() in taken:
                raise GateLevelError(f"nets {taken[name.lower()]} and {net} both become node {name}")
            nodes[net], taken[name.lower()] = name, net
        return nodes[net]

    lines = [f".subckt {subcircuit} {' '.join(SUPPLIES)} {' '.join(port.upper() for port in ports)}"]
    dropped, used = {}, set()
    for instance in module.instances:
        cell = cells.get(instance.cell)
        if cell is None:
            raise GateLevelError(f"instance {instance.name}: {instance.cell} is not a cell of the kit")
        if not cell.devices:
            dropped[instance.cell] = dropped.get(instance.cell, 0) + 1
            continue
        unknown = set(instance.connections) - set(cell.pins)
        if unknown:
            raise GateLevelError(f"instance {instance.name}: {instance.cell} has no pin {', '.join(sorted(unknown))}")
        name = "x" + _spice_name(instance.name)
        if name.lower() in used:
            raise GateLevelError(f"two instances become {name}")
        used.add(name.lower())
        pins = []
        for pin in cell.pins:
            net = instance.connections.get(pin)
            if pin in SUPPLIES:
                if net is not None and root(net) not in (pin, pin.lower()):
                    raise GateLevelError(f"instance {instance.name}: supply pin {pin} on {net}")
                pins.append(pin)
            elif net is not None:
                pins.append(node(net))
            elif pin in cell.outputs:
                pins.append(node(f"{instance.name}.{pin}.open"))
            else:
                raise GateLevelError(f"instance {instance.name}: input {pin} is not connected")
        lines.append(f"{name} {' '.join(pins)} {instance.cell}")
    if len(lines) == 1:
        raise GateLevelError(f"module {module.name} has no cell with transistors")

    # wire capacitance
    loads = {}
    for net, farads in (wires or {}).items():
        if root(net) not in nodes:
            raise GateLevelError(f"wire capacitance of {net}, which no cell uses")
        loads[nodes[root(net)]] = loads.get(nodes[root(net)], 0.0) + farads
    lines += [f"c_{node} {node} VSS {farads:.4g}" for node, farads in loads.items() if farads > 0 and node not in SUPPLIES]
    lines.append(".ends")
    note = ", ".join(f"{count} {cell}" for cell, count in sorted(dropped.items()))
    header = [f"* {module.name} on the kit's standard cells"]
    if note:
        header.append(f"* left out, having no devices: {note}")
    return "\n".join(header + lines) + "\n"


def convert(netlist_text, cells, subcircuit, ports, top=None, spef_text=None):
    modules = read_verilog(netlist_text)
    if top is None:
        if len(modules) != 1:
            raise GateLevelError(f"{len(modules)} modules: name the top one")
        top = next(iter(modules))
    if top not in modules:
        raise GateLevelError(f"no module {top}")
    for instance in modules[top].instances:
        if instance.cell in modules:
            raise GateLevelError(f"instance {instance.name} of module {instance.cell}: flatten the netlist first")
    return to_spice(modules[top], cells, subcircuit, ports, read_spef(spef_text) if spef_text is not None else None)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", type=Path)
    parser.add_argument("output", type=Path)
    parser.add_argument("--top", default="wake_seq")
    parser.add_argument("--name", default="wake_seq_cells")
    parser.add_argument("--ports", default="clk,pd,rst,boost,ready")
    parser.add_argument("--spef", type=Path, help="the routed nets' parasitics, for their wire capacitance")
    args = parser.parse_args(argv)
    try:
        for path in (args.netlist, args.spef):
            if path is not None and not path.is_file():
                raise GateLevelError(f"{path}: no such file")
        spef = args.spef.read_text() if args.spef else None
        text = convert(args.netlist.read_text(), kit_library(), args.name, args.ports.split(","), args.top, spef)
    except GateLevelError as error:
        print(f"gatelevel: {error}", file=sys.stderr)
        return 1
    args.output.parent.mkdir(parents=True, exist_ok=True)
    args.output.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
