#!/usr/bin/env python3
"""Write the extracted network without the MIM units' duplicate plate coupling, and a configuration to simulate it."""

import argparse
import re
import sys
from pathlib import Path

# Metal4 over one cap_mim_m3_1 unit of 24.85 um x 19.85 um, extracted as coupling to the metal3 bottom plate
# beside the kit's own MIM device (one unit extracted alone, layout note).
UNIT_COUPLING_F = 43.8e-15

MIM = re.compile(r"^X\S+\s+(\S+)\s+(\S+)\s+sky130_fd_pr__cap_mim_m3_1\b", re.IGNORECASE)
CAP = re.compile(r"^(C\S+)\s+(\S+)\s+(\S+)\s+([-+0-9.eE]+)\s*$")


class NetlistError(ValueError):
    """A netlist that the duplicate coupling cannot be taken out of."""


def strip(text):
    """The netlist with each plate pair's coupling less one unit's duplicate for every MIM unit between them."""
    units = {}
    for line in text.splitlines():
        match = MIM.match(line)
        if match:
            pair = frozenset(match.groups())
            units[pair] = units.get(pair, 0) + 1
    if not units:
        raise NetlistError("the netlist holds no cap_mim_m3_1 unit")

    seen = set()
    lines = []
    for line in text.splitlines():
        match = CAP.match(line)
        if match and frozenset(match.group(2, 3)) in units:
            pair = frozenset(match.group(2, 3))
            if pair in seen:
                raise NetlistError(f"two coupling capacitors between {' and '.join(sorted(pair))}")
            seen.add(pair)
            left = float(match.group(4)) - units[pair] * UNIT_COUPLING_F
            if left < 0:
                raise NetlistError(f"{' and '.join(sorted(pair))} couple by less than their units' duplicate")
            line = f"{match.group(1)} {match.group(2)} {match.group(3)} {left:.6g}"
        lines.append(line)
    missing = set(units) - seen
    if missing:
        raise NetlistError("no extracted coupling between " + "; ".join(" and ".join(sorted(pair)) for pair in missing))
    return "\n".join(lines) + "\n"


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("extracted", type=Path)
    parser.add_argument("out", type=Path, help="folder for the netlist and its configuration")
    args = parser.parse_args(argv)
    try:
        netlist = strip(args.extracted.read_text())
    except (OSError, NetlistError) as error:
        print(f"network_nomim: {error}", file=sys.stderr)
        return 1
    args.out.mkdir(parents=True, exist_ok=True)
    (args.out / "mv_network.spice").write_text(netlist)
    (args.out / "nomim.toml").write_text(
        'include = "signoff/maevolt.limits.toml"\n\n[library]\ncells = ["mv_network"]\n'
        f'schematic = "{args.out}/{{cell}}.spice"\n\n'
        '[[bench]]\nname = "network"\ndeck = "benches/network.sp"\n')
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
