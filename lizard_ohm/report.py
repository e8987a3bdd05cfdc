"""Copy the results table of a signoff run, with the view of each row, into README.md and the datasheet."""

import re
import sys
import tomllib
from pathlib import Path

BEGIN = "<!-- results: written by python3 -m lizard_ohm.report from build/signoff/lizard_ohm/spec/table.md -->"
END = "<!-- end of results -->"
LIMITS = Path("signoff/lizard_ohm.limits.toml")
CONFIG = Path("signoff/lizard_ohm.toml")
TABLE = Path("build/signoff/lizard_ohm/spec/table.md")
TARGETS = [Path("README.md"), Path("doc/datasheet.md")]

CHANNEL = "extracted leaves"
VIEWS = {"model": "model and extracted leaves", "seq_bench": "RTL", "seq_reset": "RTL", "flow": "routed layout",
         "pd": "extracted leaves, logic as cells"}


class ReportError(Exception):
    pass


def views(limits_text, own_text=""):
    """View of each row, by its about text, from the bench that prints its figure; the rows of the
    project's own configuration are marked as such, since the specification does not hold them"""
    result = {}
    for text, mark in ((limits_text, ""), (own_text, ", the project's own row")):
        for row in tomllib.loads(text).get("spec", []):
            result[row["about"]] = VIEWS.get(row["figure"].split(".")[0], CHANNEL) + mark
    return result


def with_views(table, row_views):
    """The table with a View column after the status; a row that the limits do not name is an error"""
    lines = table.strip().splitlines()
    if len(lines) < 2 or not lines[0].startswith("| Row |"):
        raise ReportError("the table has no header row")
    result = [lines[0] + " View |", lines[1] + "---|"]
    for line in lines[2:]:
        about = line.split("|")[1].strip()
        if about not in row_views:
            raise ReportError(f"no row of the limits has the text '{about}'")
        result.append(f"{line} {row_views[about]} |")
    return "\n".join(result)


def caption(run):
    return (f"Figures from `signoff run signoff/lizard_ohm.toml` {run}. In the rows marked 'extracted leaves' the core (the CSA, "
            "the servo, C_int and the reset switch), the differentiator with its passives and the bias are simulated from their "
            "extracted layouts (capacitance only; the core's fingers merged), with the wires between them from the macro's "
            "extraction (make wires). The pd row adds the sequencer as the kit's standard cells from the routed netlist, the model "
            "row compares the Verilog-A model with the same transistors, and the sequencer's rows judge its RTL and its routed "
            "layout. Rows marked 'the project's own row' are not the specification's: their limits are the project's, in "
            "signoff/lizard_ohm.toml. The whole extracted macro's rows, its wake-up and its step, are in signoff/macro.toml, "
            "outside this table.")


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m lizard_ohm.report RUN-NAME", file=sys.stderr)
        return 2
    if not TABLE.is_file():
        print(f"Error: {TABLE} is missing; run make signoff first", file=sys.stderr)
        return 1
    try:
        table = with_views(TABLE.read_text(), views(LIMITS.read_text(), CONFIG.read_text()))
    except ReportError as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    body = f"{BEGIN}\n{caption(argv[1])}\n\n{table}\n{END}"
    for target in TARGETS:
        text = target.read_text()
        if BEGIN not in text or END not in text:
            print(f"Error: {target} has no result markers", file=sys.stderr)
            return 1
        target.write_text(re.sub(re.escape(BEGIN) + ".*?" + re.escape(END), lambda _: body, text, flags=re.S))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
