#!/usr/bin/env python3
"""Run each block's bench at the crossings of the specification's ranges and print a Markdown table.

With --reuse the logs of the last run in build/crossings/ are read again instead, and with
--bench=NAME only that bench is simulated again.

The configuration it simulates (build/crossings/maevolt.toml) is generated here from signoff/maevolt.toml:
its library, kit cells and block benches, the block rows of both files that hold at every corner without
mismatch, and the corners below.
"""

import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

BLOCK_BENCHES = ["bias", "network", "comparator", "rescue", "start", "thresholds", "ctrl"]

# name, process, vdd, temp, res and cap, rail preset
CROSSINGS = [
    ("ss_cold_3v6", "ss", 3.6, -40, "high", 1.58),
    ("ff_hot_3v0", "ff", 3.0, 85, "low", 1.75),
    ("ss_low_rc", "ss", 3.0, -40, "low", 1.58),
    ("ff_high_rc", "ff", 3.6, 85, "high", 1.75),
    ("tt_low_rc", "tt", 3.3, 27, "low", 1.65),
    ("tt_high_rc", "tt", 3.3, 27, "high", 1.65),
]

ROW_LINE = re.compile(r"^row ([^,\s]+), (met|missed|not measured)[^:]*: (.*)$")


def toml_value(value):
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    if isinstance(value, dict):
        return "{" + ", ".join(f"{key} = {toml_value(item)}" for key, item in value.items()) + "}"
    return repr(value)


def table(name, entries):
    lines = []
    for entry in entries:
        lines.append(f"[[{name}]]")
        lines += [f"{key} = {toml_value(value)}" for key, value in entry.items()]
        lines.append("")
    return lines


def configuration(root):
    design = tomllib.load(open(root / "signoff/maevolt.toml", "rb"))
    limits = tomllib.load(open(root / design["include"], "rb"))
    benches = [bench for bench in design["bench"] if bench["name"] in BLOCK_BENCHES]
    missing = set(BLOCK_BENCHES) - {bench["name"] for bench in benches}
    if missing:
        raise SystemExit(f"crossings: no bench named {', '.join(sorted(missing))} in signoff/maevolt.toml")

    rows = []
    for row in [*limits.get("spec", []), *design.get("spec", [])]:
        # Rows bound to named corners and mismatch rows are left out.
        if row["figure"].split(".")[0] in BLOCK_BENCHES and "samples" not in row and "corners" not in row:
            rows.append(row)

    lines = ['kind = "models"', 'kit = "sky130"', "", "[models]",
             'no_liberty = "crossings of the block benches only"', "", "[library]"]
    lines += [f"{key} = {toml_value(value)}" for key, value in design["library"].items()]
    lines.append("")
    corners = [{"name": name, "process": process, "vdd": vdd, "temp": temp, "res": rc, "cap": rc,
                "params": {"vrail": rail}} for name, process, vdd, temp, rc, rail in CROSSINGS]
    lines += table("corner", corners) + table("cell", design.get("cell", []))
    lines += table("bench", benches) + table("spec", rows)
    return "\n".join(lines), rows


def simulate(root, config, bench, corner, reuse=False):
    folder = root / "build/crossings" / f"{bench}_{corner}"
    log = root / "build/crossings" / f"{bench}_{corner}.log"
    if reuse:
        text = log.read_text()
        code = int(text.rsplit("exit ", 1)[1]) if "\nexit " in text else 2
    else:
        result = subprocess.run(["signoff", "sim", str(config), bench, "--corner", corner, "-j", "1",
                                 "--samples", "0", "--out", str(folder)],
                                cwd=root, capture_output=True, text=True)
        text, code = result.stdout + result.stderr, result.returncode
        log.write_text(f"{text}\nexit {code}")
    # signoff sim exits with 1 when a row is missed, which the table shows row by row.
    if code == 1:
        code = 0
    found = {}
    for line in text.splitlines():
        match = ROW_LINE.match(line)
        if match:
            found.setdefault(match.group(1), []).append((match.group(2), match.group(3)))
    return bench, corner, code, found


def main(argv):
    root = Path(__file__).resolve().parent.parent
    reuse = "--reuse" in argv
    only = {item.split("=", 1)[1] for item in argv if item.startswith("--bench=")}
    argv = [item for item in argv if item != "--reuse" and not item.startswith("--bench=")]
    jobs = int(argv[0]) if argv else 2
    text, rows = configuration(root)
    (root / "build/crossings").mkdir(parents=True, exist_ok=True)
    config = root / "build/crossings/maevolt.toml"
    config.write_text(text + "\n")

    cases = [(bench, corner[0]) for bench in BLOCK_BENCHES for corner in CROSSINGS]
    with ThreadPoolExecutor(jobs) as pool:
        results = list(pool.map(lambda case: simulate(root, config, *case, reuse or (only and case[0] not in only)), cases))

    failed = 0
    print("| Bench | Crossing | Row | Value | Status |")
    print("|---|---|---|---|---|")
    for bench, corner, code, found in results:
        expected = [row["name"] for row in rows if row["figure"].split(".")[0] == bench]
        if code != 0:
            failed += 1
            print(f"| {bench} | {corner} | - | - | run failed (exit {code}), see build/crossings/{bench}_{corner}.log |")
            continue
        for name in expected:
            for status, value in found.get(name, [("not printed", "-")]):
                if status != "met":
                    failed += 1
                print(f"| {bench} | {corner} | {name} | {value} | {status} |")
        if not expected:
            print(f"| {bench} | {corner} | - | - | ran, no row |")
    print(f"\n{failed} of the cases above failed or missed a row")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
