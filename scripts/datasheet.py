#!/usr/bin/env python3
"""Writes doc/datasheet.md and its plots from one signoff run of every configuration.

Usage: python3 scripts/datasheet.py --run build/signoff --name "clean-clone CI run of DATE" [--out doc]
"""

import argparse
import csv
import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))

import energy_split  # noqa: E402
import model_records  # noqa: E402
import readme_results  # noqa: E402
from maevolt import measure, model  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]

PORTS = [
    ("vin", "supply", "input cell, 3.0 to 3.6 V"),
    ("vss", "ground", ""),
    ("vout", "output", "the rail, 1.65 V (2/3 mode) or 0.90 V (1/3 mode), with its 2 nF reservoir inside, for a current "
                       "load of 0 to 200 uA. The rows hold with no capacitance on vout beyond the internal 2 nF, and "
                       "capacitance added there lengthens the start from cold."),
    ("vref", "input", "1.20 V reference, fed through 10 kOhm in every bench, at most 0.2 uA of DC load"),
    ("third", "input", "mode strap: VSS for the 2/3 mode, VIN for the 1/3 mode"),
]

CONDITIONS = [
    ("Input voltage V_IN", "3.0", "3.3", "3.6", "V"),
    ("Load current", "0", "", "200", "uA"),
    ("Temperature", "-40", "27", "85", "C"),
    ("Reference VREF", "", "1.20", "", "V"),
]


class DatasheetError(RuntimeError):
    pass


def read_table(path):
    try:
        return readme_results.table_lines(path)
    except ValueError as error:
        raise DatasheetError(str(error)) from None


def rows_with_netlists(table):
    try:
        return readme_results.with_netlists(table)
    except ValueError as error:
        raise DatasheetError(str(error)) from None


def values(path):
    with open(path, newline="") as handle:
        found = list(csv.DictReader(handle))
    if not found or "row" not in found[0] or "value" not in found[0]:
        raise DatasheetError(f"{path} has no rows of values")
    return found


def verdict(folder):
    path = Path(folder) / "report.json"
    if not path.exists():
        raise DatasheetError(f"no {path}")
    return json.loads(path.read_text())["verdict"]


def model_parameters(folder):
    found = {}
    for corner in CORNERS:
        path = Path(folder) / "spec/model" / corner / "model_parameters.json"
        if not path.exists():
            raise DatasheetError(f"no {path}")
        found[corner] = model.Parameters.from_json(path.read_text())
    return found


# PLOTS

def plot_wave(path, names, out, title, scale=1.0):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    wave = measure.read_wrdata(path, names)
    figure, axes = plt.subplots(2 if len(names) > 1 else 1, 1, figsize=(6, 3.6), dpi=110, sharex=True, squeeze=False)
    for axis, name in zip(axes[:, 0], names):
        factor = 1e6 if name.startswith("i(") else 1.0
        axis.plot(wave["time"] * 1e6 * scale, wave[name] * factor, linewidth=0.8)
        axis.set_ylabel({"v(vout)": "rail (V)", "i(vsense)": "load (uA)"}.get(name, name))
        axis.grid(True, linewidth=0.3)
    axes[-1, 0].set_xlabel("time (us)")
    axes[0, 0].set_title(title, fontsize=8)
    figure.tight_layout()
    figure.savefig(out)


def plots(folder, out, name):
    spec = Path(folder) / "maevolt/spec"
    made = {}
    made["efficiency"] = out / "datasheet_efficiency.png"
    model_records.plot(model_parameters(Path(folder) / "maevolt"), model_records.transistor_points(spec / "regulation"),
                       made["efficiency"], name)
    made["loadstep"] = out / "datasheet_loadstep.png"
    plot_wave(spec / "loadstep/tt/loadstep.dat", ["v(vout)", "i(vsense)"], made["loadstep"],
              f"Load steps between 10 and 200 uA at tt, whole circuit ({name})")
    made["startup"] = out / "datasheet_startup.png"
    plot_wave(spec / "startup/tt_iload_200u/startup.dat", ["v(vout)"], made["startup"],
              f"Cold start from a 20 us input ramp at tt, 200 uA ({name})")
    return made


# DOCUMENT

def document(folder, name, made):
    folder = Path(folder)
    table = rows_with_netlists(read_table(folder / "maevolt/spec/table.md"))
    found = values(folder / "maevolt/spec/values.csv")
    model_rows = [row for row in found if row["row"] in ("model_agreement", "model_efficiency_3v0")]
    parts = energy_split.split(folder / "maevolt")
    total = parts[-1][1]

    lines = ["# Maevolt datasheet", "",
             "Maevolt is a clockless step-down switched-capacitor converter in SKY130 that holds a 1.65 V always-on "
             "rail at 0 to 200 uA from a 3.0 to 3.6 V cell in its 2/3 mode, and a 0.90 V rail in its 1/3 mode, which "
             "the strap third selects. A comparator on the rail fires two interleaved flying-capacitor networks in "
             "turn, with no oscillator, and a current-limited PMOS rescue switch catches overload and starts the rail "
             "from cold. The 1/3 mode is a first cut, with its rows at the typical corner.", "",
             f"Every figure below comes from one run, the {name}: `signoff run` of signoff/maevolt.toml "
             f"(verdict {verdict(folder / 'maevolt')}) and of signoff/mv_network.toml (verdict {verdict(folder / 'mv_network')}). "
             "This file and its plots were written by scripts/datasheet.py from that run's spec/table.md, spec/values.csv, "
             "run logs and waveforms.", "",
             "## Ports", "", "| Port | Kind | Note |", "|---|---|---|"]
    lines += [f"| {port} | {kind} | {note} |" for port, kind, note in PORTS]
    lines += ["", "## Operating conditions", "", "| Condition | Min | Typ | Max | Unit |", "|---|---|---|---|---|"]
    lines += [f"| {' | '.join(row)} |" for row in CONDITIONS]
    lines += ["", "The corners are tt (3.3 V, 27 C, typical R and C), ss_cold (3.0 V, -40 C, high R and C) and ff_hot "
              "(3.6 V, 85 C, low R and C).", "",
              "## Model", "",
              "The model (maevolt/model.py) takes its parameters from block runs of the model bench at each corner and "
              "is held against one whole-circuit run at 100 uA in the same bench.", "",
              "| Row | Where | Value | Unit |", "|---|---|---|---|"]
    lines += [f"| {row['row']} | {row['where']} | {float(row['value']):.4g} | {row['unit']} |" for row in model_rows]
    lines += ["", "model_efficiency_3v0 is a stretch row of 65 % and is missed at every corner. The comparator noise that "
              "the model bench prints (noise_uv_rms) is an estimate from .noise of the comparator's front end, since "
              "ngspice has no periodic noise analysis.", "",
              "## Energy a transfer", "",
              f"At 100 uA and tt, from the regulation, network, controller and no-load runs of the {name}.", "",
              "| Part | pJ a transfer | Share (%) |", "|---|---|---|"]
    lines += [f"| {part} | {energy * 1e12:.1f} | {100 * energy / total:.1f} |" for part, energy in parts]
    lines += ["", "## Curves", "",
              f"![Efficiency against load]({made['efficiency'].name})", "",
              "Model curves at each corner's parameters, at 3.0, 3.3 and 3.6 V, with the whole-circuit runs as dots at each corner's own V_IN (tt 3.3 V, ss_cold 3.0 V, ff_hot 3.6 V).", "",
              f"![Load steps]({made['loadstep'].name})", "",
              f"![Cold start]({made['startup'].name})", "",
              "## Layout", "",
              "![Flying-capacitor network](mv_network_layout.png)", ""]
    if (ROOT / "doc/mv_ctrl_layout.png").exists():
        lines += ["![Routed controller](mv_ctrl_layout.png)", ""]
    lines += ["## Every row", "",
              "Status says 'on the schematic' whenever any block of the run is a schematic. The last column names what "
              "each row's bench simulates.", "", *table, ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", required=True, help="signoff's output folder, holding maevolt/ and mv_network/")
    parser.add_argument("--name", required=True, help="the run, as the datasheet names it")
    parser.add_argument("--out", default=str(ROOT / "doc"))
    args = parser.parse_args(argv)
    out = Path(args.out)
    try:
        made = plots(args.run, out, args.name)
        (out / "datasheet.md").write_text(document(args.run, args.name, made))
    except (DatasheetError, measure.MeasureError, model.ModelError, OSError, KeyError, SystemExit) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    print(f"wrote {out / 'datasheet.md'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
