#!/usr/bin/env python3
"""The README's results table: signoff's spec/table.md with the netlist that each row's bench simulates.

Usage: python3 scripts/readme_results.py build/signoff/maevolt/spec/table.md
"""

import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WHOLE = "whole circuit: networks drawn and extracted, controller's kit cells extracted, other blocks schematic"
NETLISTS = {
    "regulation": WHOLE, "quiescent": WHOLE, "loadstep": WHOLE, "linestep": WHOLE, "startup": WHOLE,
    "brownout": WHOLE, "modechange": WHOLE,
    "network": "network drawn and extracted", "network_third": "network drawn and extracted",
    "logic_supply": "schematic",
    "ctrl": "controller's kit cells extracted",
    "bias": "schematic", "comparator": "schematic", "rescue": "schematic", "start": "schematic",
    "thresholds": "schematic",
    "model": "model, from block runs at the corner, against one whole-circuit run as above",
    "logic": "controller's synthesised netlist in Icarus",
    "reset": "controller's synthesised netlist in Icarus",
    "flow": "controller placed and routed by OpenROAD",
}


def rows_by_about():
    design = tomllib.load(open(ROOT / "signoff/maevolt.toml", "rb"))
    limits = tomllib.load(open(ROOT / design["include"], "rb"))
    return {row["about"]: row for row in [*limits.get("spec", []), *design.get("spec", [])]}


def table_lines(path):
    lines = Path(path).read_text().strip().splitlines()
    if len(lines) < 3 or not lines[0].startswith("| Row |"):
        raise ValueError(f"{path} is not a signoff table")
    return lines


def with_netlists(lines):
    """The table with a column naming the netlist that each row's bench simulates."""
    rows = rows_by_about()
    out = [lines[0] + " Netlist |", lines[1] + "---|"]
    for line in lines[2:]:
        about = line.split("|")[1].strip()
        if about not in rows:
            raise ValueError(f"no row is about '{about}'")
        bench = rows[about]["figure"].split(".")[0]
        out.append(f"{line} {NETLISTS.get(bench, 'none: not built')} |")
    return out


def main(argv):
    if len(argv) != 1:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    try:
        print("\n".join(with_netlists(table_lines(argv[0]))))
    except ValueError as error:
        raise SystemExit(f"readme_results: {error}") from None
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
