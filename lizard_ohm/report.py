"""Copy the results table of a signoff run into README.md, between its result markers."""

import re
import sys
from pathlib import Path

BEGIN = "<!-- results: written by python3 -m lizard_ohm.report from build/signoff/lizard_ohm/spec/table.md -->"
END = "<!-- end of results -->"


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m lizard_ohm.report RUN-NAME", file=sys.stderr)
        return 2
    table = Path("build/signoff/lizard_ohm/spec/table.md")
    if not table.is_file():
        print(f"Error: {table} is missing; run make signoff first", file=sys.stderr)
        return 1
    readme = Path("README.md")
    text = readme.read_text()
    if BEGIN not in text or END not in text:
        print("Error: README.md has no result markers", file=sys.stderr)
        return 1
    caption = (f"Figures from `signoff run signoff/lizard_ohm.toml` {argv[1]}. The drawn core (CSA, servo, C_int and reset switch) "
               "is simulated from its extracted layout (capacitance only, fingers merged), and the differentiator and the bias from "
               "their schematics with junction areas and estimated wire loads; signoff's status words say 'schematic' because "
               "those two blocks are not drawn. Nothing here is from the model.")
    body = f"{BEGIN}\n{caption}\n\n{table.read_text().strip()}\n{END}"
    readme.write_text(re.sub(re.escape(BEGIN) + ".*?" + re.escape(END), lambda _: body, text, flags=re.S))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
