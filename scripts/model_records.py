#!/usr/bin/env python3
"""Efficiency, rail mean and ripple from 1 to 300 uA and 3.0 to 3.6 V, from the model bench's parameters."""

import argparse
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from maevolt import measure, model  # noqa: E402

LOADS_UA = [1, 2, 5, 10, 20, 50, 100, 150, 200, 250, 300]
SUPPLIES = [3.0, 3.3, 3.6]
MEAN_RANGE = (1.58, 1.75)
RIPPLE_MAX_MV = 50
SPEC_LOAD_UA = 200


def points(runs):
    """Model parameters by run point, from every model_parameters.json under the folders."""
    found = {}
    for folder in runs:
        for path in sorted(Path(folder).glob("**/model/*/model_parameters.json")):
            found[path.parent.name] = model.Parameters.from_json(path.read_text())
    if not found:
        raise model.ModelError(f"no model_parameters.json under {runs}")
    return found


def sweep(params):
    rows = []
    for v_in in SUPPLIES:
        for load in LOADS_UA:
            try:
                point = model.operate(params, v_in, load * 1e-6)
            except model.ModelError as error:
                rows.append({"v_in": v_in, "load_ua": load, "error": str(error)})
                continue
            rows.append({"v_in": v_in, "load_ua": load, **point})
    return rows


def misses(row):
    """What a point misses of the specification's rail range and ripple, inside its load range."""
    if row["load_ua"] > SPEC_LOAD_UA:
        return []
    if "error" in row:
        return [row["error"]]
    found = []
    if not MEAN_RANGE[0] <= row["vout_mean_v"] <= MEAN_RANGE[1]:
        found.append(f"mean {row['vout_mean_v']:.4f} V")
    if row["ripple_mv"] > RIPPLE_MAX_MV:
        found.append(f"ripple {row['ripple_mv']:.1f} mV")
    return found


def transistor_points(folder):
    """Efficiency of the regulation bench's runs by corner and load, mismatch samples left out."""
    found = {}
    for log in sorted(Path(folder).glob("*_iload_*/run.log")):
        match = re.fullmatch(r"(\w+?)_iload_(\d+)u", log.parent.name)
        if not match:
            continue
        figures = measure.read_figures(log.parent)
        if "efficiency_pct" not in figures:
            raise measure.MeasureError(f"{log} has no efficiency_pct")
        found.setdefault(match.group(1), []).append((float(match.group(2)), figures["efficiency_pct"]))
    if not found:
        raise measure.MeasureError(f"no regulation runs under {folder}")
    return found


def write_table(found, out, source):
    lines = ["# Model records", "",
             f"Made by scripts/model_records.py from the model bench's parameters in {source}, one set for each run point.",
             f"Rows outside {SPEC_LOAD_UA} uA lie beyond the specification's load range and are recorded only.", ""]
    total = 0
    for name, params in found.items():
        rows = sweep(params)
        lines += [f"## {name}", "", "| V_IN (V) | Load (uA) | Mean (V) | Ripple (mV) | Transfer (us) | Efficiency (%) | Mode | Misses |",
                  "|---|---|---|---|---|---|---|---|"]
        for row in rows:
            missed = misses(row)
            total += bool(missed)
            if "error" in row:
                lines.append(f"| {row['v_in']:.1f} | {row['load_ua']} | | | | | none | {row['error']} |")
                continue
            lines.append(f"| {row['v_in']:.1f} | {row['load_ua']} | {row['vout_mean_v']:.4f} | {row['ripple_mv']:.1f} | "
                         f"{row['transfer_us']:.3f} | {row['efficiency_pct']:.1f} | {row['mode']} | {', '.join(missed)} |")
        lines.append("")
    lines.insert(4, f"Points inside the load range that miss the rail range or the ripple limit: {total}.")
    lines.insert(5, "")
    Path(out).write_text("\n".join(lines))
    return total


def plot(found, transistors, out, source):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=110)
    loads = [10 ** (exponent / 20) for exponent in range(0, 50)]
    for (name, params), colour in zip(found.items(), ["C0", "C1", "C2", "C3", "C4"]):
        for supply, style in ((3.0, ":"), (3.3, "-"), (3.6, "--")):
            values = [model.operate(params, supply, load * 1e-6)["efficiency_pct"] for load in loads]
            axes.semilogx(loads, values, style, color=colour, label=f"model {name}, {supply} V" if supply == 3.3 else None)
        for load, efficiency in transistors.get(name, []):
            axes.semilogx(load, efficiency, "o", color=colour)
    axes.axhline(55, color="grey", linewidth=0.8)
    axes.set_xlabel("load (uA)")
    axes.set_ylabel("efficiency (%)")
    axes.set_ylim(0, 80)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, loc="lower right", title="dotted 3.0 V, dashed 3.6 V; dots: transistors", title_fontsize=7)
    axes.set_title(f"Efficiency against load ({source})", fontsize=8)
    figure.tight_layout()
    figure.savefig(out)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", required=True, nargs="+", help="the model bench's signoff output folders")
    parser.add_argument("--out", required=True, help="markdown table to write")
    parser.add_argument("--plot", help="PNG of efficiency against load")
    parser.add_argument("--transistors", help="the regulation bench's run folders, for the transistor points")
    parser.add_argument("--name", default="", help="the run's name in the table and the plot")
    args = parser.parse_args(argv)
    try:
        found = points(args.runs)
        source = args.name or ", ".join(args.runs)
        total = write_table(found, args.out, source)
        if args.plot:
            plot(found, transistor_points(args.transistors) if args.transistors else {}, args.plot, source)
    except (model.ModelError, measure.MeasureError) as error:
        print(f"model records: {error}", file=sys.stderr)
        return 1
    print(f"model records: {len(found)} run points, {total} points inside the load range miss a limit; see {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
