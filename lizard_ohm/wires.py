"""The wires between the channel's leaves, from the macro's extraction

    python3 -m lizard_ohm.wires MACRO_EXTRACTION SCHEMATIC INSTANCE=LEAF_EXTRACTION... [--spice]

Every capacitor of the macro's extraction between two of its top-level nets (the macro's ports and the nets
that join its leaves), less what each leaf's own extraction puts between the same nets, is wire: the tracks,
risers and straps that the top-level script draws. The remainder of a top-level net's capacitance, to the
leaves' inner nets, is wire over the leaves. Both are printed in fF per net, the couplings above 0.5 fF
each on a line of their own. With --spice it prints them as the capacitors of spice/channel.spice, in the
channel's names: each coupling of 0.5 fF or more between two of the channel's nets, and every coupling of
CLK to one of them, as it is, and the rest of each net's wire (to the leaves' inner nets, to the logic's
nets, and the smaller couplings) to VSS.
make wires runs both.
"""

import sys
from collections import defaultdict
from pathlib import Path

from lizard_ohm.extraction import ExtractionError, read_subcircuits, value

SHOWN = 0.5e-15
# the channel's nets (spice/channel.spice) by their names in the macro
CHANNEL = {"vdd": "VDD", "vss": "VSS", "in": "IN", "out": "OUT", "vcm": "VCM", "ibias": "IBIAS", "pd": "PDIN",
           "rst": "RST", "boost": "BOOST", "csaout": "CSAOUT", "ib_csa": "IB_CSA", "ib_diff": "IB_DIFF",
           "ib_servo": "IB_SERVO", "pd_buffered": "PD", "pdb": "PDB", "clk": "CLK"}


def capacitors(path):
    """{frozenset of two nets, lower case: farads} of a flat extraction, and its top line's ports"""
    caps, ports = defaultdict(float), None
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt" and ports is None:
            ports = [word.lower() for word in words[2:]]
        elif words and words[0][0] in "Cc" and len(words) >= 4:
            nets = frozenset(word.lower() for word in words[1:3])
            if len(nets) == 2:
                caps[nets] += value(words[3])
    if ports is None:
        raise ExtractionError(f"{path}: no .subckt")
    return caps, ports


def wires(macro, schematic, top, leaves):
    """({pair of top-level nets: farads}, {top-level net: farads over the leaves}) of the macro's wiring"""
    caps, _ = capacitors(macro)
    instances = {name.lower(): [net.lower() for net in nets] for name, nets, *_ in read_subcircuits([schematic])[top][1]}
    nets = {net for found in instances.values() for net in found} | set(capacitors(macro)[1])
    for instance, path in leaves.items():
        if instance.lower() not in instances:
            raise ExtractionError(f"no instance {instance} in {top}")
        inner, ports = capacitors(path)
        rename = dict(zip(ports, instances[instance.lower()]))
        for pair, farads in inner.items():
            joined = frozenset(rename.get(net, f"{instance.lower()}_{net}") for net in pair)
            if len(joined) == 2:  # ports that the macro joins (DRIVE and OUT) hold no wire between them
                caps[joined] -= farads
    between = {pair: farads for pair, farads in caps.items() if pair <= nets}
    over = defaultdict(float)
    for pair, farads in caps.items():
        if len(pair & nets) == 1:
            over[next(iter(pair & nets))] += farads
    return between, over


def channel(between, over):
    """spice/channel.spice's wire capacitors: couplings of SHOWN or more between channel nets, and every coupling
    to CLK, as they are; the rest to VSS"""
    lines, rest = [], defaultdict(float)
    for pair, farads in sorted(between.items(), key=lambda item: sorted(item[0])):
        first, second = sorted(pair)
        if pair <= set(CHANNEL) and "vss" not in pair and (farads >= SHOWN or "clk" in pair):
            lines.append(f"cw_{first}_{second} {CHANNEL[first]} {CHANNEL[second]} {femto(farads)}")
            continue
        for net in pair & set(CHANNEL) - {"vss"}:
            rest[net] += farads
    for net, farads in over.items():
        if net in CHANNEL and net not in ("vss", "vdd"):
            rest[net] += farads
    return lines + [f"cw_{net} {CHANNEL[net]} VSS {femto(farads)}" for net, farads in sorted(rest.items())]


def femto(farads):
    """A capacitance in fF, to 0.1 fF, or to two figures under SHOWN"""
    return f"{farads * 1e15:.1f}f" if abs(farads) >= SHOWN else f"{farads * 1e15:.2g}f"


def main(argv):
    spice = "--spice" in argv
    argv = [word for word in argv if word != "--spice"]
    if len(argv) < 4 or not all("=" in word for word in argv[3:]):
        print(__doc__.splitlines()[2].strip(), file=sys.stderr)
        return 2
    macro, schematic = argv[1], argv[2]
    leaves = dict(word.split("=", 1) for word in argv[3:])
    try:
        for path in [macro, schematic, *leaves.values()]:
            if not Path(path).is_file():
                raise ExtractionError(f"{path}: no such file")
        top = Path(schematic).stem
        between, over = wires(macro, schematic, top, leaves)
    except ExtractionError as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    if spice:
        print("\n".join(channel(between, over)))
        return 0
    nets = sorted({net for pair in between for net in pair} | set(over))
    print(f"wires of {top} from {macro}, less {', '.join(f'{name} from {path}' for name, path in leaves.items())}, fF")
    for net in nets:
        couplings = {next(iter(pair - {net})): farads for pair, farads in between.items() if net in pair}
        total = sum(couplings.values()) + over[net]
        print(f"{net}: {total * 1e15:.1f} in all, {over[net] * 1e15:.1f} over the leaves")
        for other, farads in sorted(couplings.items(), key=lambda item: -abs(item[1])):
            if abs(farads) >= SHOWN:
                print(f"    {other}: {farads * 1e15:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
