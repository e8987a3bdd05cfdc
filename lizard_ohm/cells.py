"""Each standard cell's supply current in power-down: the routed sequencer alone on the kit's transistors,
driven as in the pd bench, with a meter in every cell's supply."""

import argparse
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build/flow/wake_seq_cells.spice"
CORNERS = ROOT / "signoff/lizard_ohm.limits.toml"
WORK = ROOT / "build/pd_cells"
KIT = "ihp-sg13g2"
OSDI = ("psp103", "psp103_nqs", "r3_cmc", "mosvar")
WINDOW = (10e-6, 20e-6)   # the pd bench's average
LOADS = {"RST": "20f", "BOOST": "20f", "READY": "10f"}


class CellsError(ValueError):
    pass


def metered(text):
    """The subcircuit with each instance's VDD pin on a node of its own, fed through a 0 V meter, and the
    instances as (name, cell) pairs."""
    lines, instances = [], []
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower().startswith("x"):
            # every kit cell ends its pins with VDD VSS; an input tied high is VDD too
            if len(words) < 4 or words[-3:-1] != ["VDD", "VSS"]:
                raise CellsError(f"instance {words[0]}: its pins do not end with VDD VSS")
            words[-3] = f"supply_{words[0]}"
            instances.append((words[0], words[-1]))
            line = " ".join(words)
        elif words and words[0].lower() == ".ends":
            lines += [f"v_{name} VDD supply_{name} 0" for name, _ in instances]
        lines.append(line)
    if not instances:
        raise CellsError("no instance in the netlist")
    return "\n".join(lines) + "\n", instances


def corners(path=CORNERS):
    with open(path, "rb") as file:
        return {corner["name"]: corner for corner in tomllib.load(file)["corner"]}


def deck(subcircuit, instances, corner, kit):
    vdd = corner["vdd"]
    measures = [f"meas tran i_{name} avg i(v.xsequencer.v_{name}) from={WINDOW[0]} to={WINDOW[1]}"
                for name, _ in instances]
    return "\n".join([
        f"* {corner['name']}: every cell's supply current in power-down",
        f".lib {kit}/libs.tech/ngspice/models/cornerMOSlv.lib mos_{corner['process']}",
        f".temp {corner['temp']}",
        f".include {kit}/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice",
        subcircuit,
        # Sparse, not KLU: with a source in every cell's supply KLU took minutes a microsecond.
        ".option reltol=1e-4",
        ".option method=gear",
        f"vdd vdd 0 pwl(0 0 1u {vdd})",
        f"vpd pd_source 0 pwl(0 0 1u {vdd})",
        "rpd pd_source pd 1k",
        f"vclk clk_source 0 pulse(0 {vdd} 0.5u 2n 2n 0.498u 1u)",
        "rclk clk_source clk 1k",
        "xsequencer vdd 0 clk pd rst boost ready wake_seq_cells",
        *[f"c{port.lower()} {port.lower()} 0 {farads}" for port, farads in LOADS.items()],
        ".control",
        f"tran 10n {WINDOW[1] * 1e6:g}u",
        "let supply = -i(vdd)",
        f"meas tran total avg supply from={WINDOW[0]} to={WINDOW[1]}",
        *measures,
        ".endc",
        ".end",
    ]) + "\n"


def run(name, text, kit):
    folder = WORK / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.sp").write_text(text)
    (folder / ".spiceinit").write_text("set num_threads=1\n" + "".join(
        f"osdi {kit}/libs.tech/ngspice/osdi/{model}.osdi\n" for model in OSDI))
    done = subprocess.run(["ngspice", "-b", "cells.sp"], cwd=folder, capture_output=True, text=True, timeout=3600)
    (folder / "cells.log").write_text(done.stdout + done.stderr)
    values = {match[1].lower(): float(match[2])
              for match in re.finditer(r"^(i_\S+|total)\s*=\s*(\S+)", done.stdout, re.M)}
    if done.returncode != 0 or "total" not in values:
        raise CellsError(f"ngspice failed at {name}, see {folder / 'cells.log'}")
    return values


def table(instances, results):
    names = list(results)
    rows = [f"{'instance':36s} {'cell':20s} " + " ".join(f"{name:>9s}" for name in names)]
    order = sorted(instances, key=lambda item: -results[names[-1]][f"i_{item[0].lower()}"])
    for instance, cell in order:
        rows.append(f"{instance:36s} {cell:20s} " + " ".join(
            f"{results[name][f'i_{instance.lower()}'] * 1e9:9.2f}" for name in names))
    rows.append(f"{'all cells, nA':57s} " + " ".join(f"{results[name]['total'] * 1e9:9.2f}" for name in names))
    return "\n".join(rows)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", type=Path, default=NETLIST)
    parser.add_argument("--corner", action="append", help="one corner of the locked limits; all by default")
    parser.add_argument("-j", type=int, default=2)
    args = parser.parse_args(argv)
    try:
        kit = Path(os.environ.get("PDK_ROOT", "")) / KIT
        if not kit.is_dir():
            raise CellsError("PDK_ROOT does not hold the kit")
        if not args.netlist.is_file():
            raise CellsError(f"{args.netlist}: no such file (make flow)")
        subcircuit, instances = metered(args.netlist.read_text())
        known = corners()
        chosen = args.corner or list(known)
        unknown = set(chosen) - set(known)
        if unknown:
            raise CellsError(f"no corner {', '.join(sorted(unknown))}")
        with ThreadPoolExecutor(max(1, args.j)) as pool:
            futures = {name: pool.submit(run, name, deck(subcircuit, instances, known[name], kit), kit)
                       for name in chosen}
            results = {name: future.result() for name, future in futures.items()}
    except (CellsError, OSError, subprocess.SubprocessError) as error:
        print(f"cells: {error}", file=sys.stderr)
        return 1
    print(table(instances, results))
    return 0


if __name__ == "__main__":
    sys.exit(main())
