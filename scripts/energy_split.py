#!/usr/bin/env python3
"""Energy a transfer at 100 uA and tt, split by where it goes, from the run logs of a signoff output folder.

Usage: python3 scripts/energy_split.py build/signoff/maevolt
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from maevolt import measure  # noqa: E402

VIN = 3.3          # tt corner
ILOAD = 100e-6     # the regulation run that the split is made at

RUNS = {
    "regulation": ("spec/regulation/tt_iload_100u", ["pin_w", "transfer_us", "vout_mean_v"]),
    "network": ("spec/network/tt", ["drive_energy_pj"]),
    "ctrl": ("spec/ctrl/tt", ["energy_pj"]),
    "quiescent": ("spec/quiescent/tt", ["iin_ua"]),
}


def figures(folder, run, names):
    found = measure.read_figures(folder / run)
    missing = [name for name in names if name not in found]
    if missing:
        raise SystemExit(f"energy_split: {folder / run} gives no {', '.join(missing)}")
    return {name: found[name] for name in names}


def split(folder):
    values = {}
    for bench, (run, names) in RUNS.items():
        values[bench] = figures(folder, run, names)
    transfer = values["regulation"]["transfer_us"] * 1e-6
    charge = ILOAD * transfer
    total = values["regulation"]["pin_w"] * transfer
    delivered = values["regulation"]["vout_mean_v"] * charge
    ratio = VIN * 2 / 3 * charge - delivered
    drives = values["network"]["drive_energy_pj"] * 1e-12
    controller = values["ctrl"]["energy_pj"] * 1e-12
    quiescent = values["quiescent"]["iin_ua"] * 1e-6 * VIN * transfer
    rest = total - delivered - ratio - drives - controller - quiescent
    return [("delivered to the load", delivered), ("charge sharing of the 2/3 ratio", ratio),
            ("drives of the network (level shifter, phase order, drivers)", drives),
            ("controller, from the rail", controller),
            ("no-load input current over one transfer interval", quiescent),
            ("rest (switch conduction, rescue path, and what the no-load current counts twice)", rest),
            ("from the input in all", total)]


def main(argv):
    if len(argv) != 1:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    parts = split(Path(argv[0]))
    total = parts[-1][1]
    print("| Part | pJ a transfer | Share (%) |")
    print("|---|---|---|")
    for name, energy in parts:
        print(f"| {name} | {energy * 1e12:.1f} | {100 * energy / total:.1f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
