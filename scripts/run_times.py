#!/usr/bin/env python3
"""Seconds of each simulation run in a signoff output folder, from its deck's and its last file's times.

Each run is one ngspice thread, so with no more runs than cores the wall time of a run bounds its CPU time
from above. Usage: python3 scripts/run_times.py build/signoff/maevolt [more folders]
"""

import sys
from pathlib import Path


def run_seconds(run):
    deck = run / "run.sp"
    if not deck.exists():
        raise SystemExit(f"run_times: {run} has no run.sp")
    start = deck.stat().st_mtime
    end = max(item.stat().st_mtime for item in run.iterdir() if item.is_file())
    return end - start


def main(argv):
    if not argv:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    total, rows = 0.0, []
    for folder in map(Path, argv):
        decks = sorted(folder.glob("**/run.sp"))
        if not decks:
            print(f"run_times: no run.sp under {folder}", file=sys.stderr)
            return 1
        for deck in decks:
            seconds = run_seconds(deck.parent)
            total += seconds
            rows.append((str(deck.parent.relative_to(folder)), seconds))
    print("| Run | Seconds |")
    print("|---|---|")
    for name, seconds in sorted(rows):
        print(f"| {name} | {seconds:.0f} |")
    longest = max(rows, key=lambda row: row[1])
    print(f"\n{len(rows)} runs, {total / 60:.1f} minutes in all, the longest {longest[1]:.0f} s ({longest[0]})")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
