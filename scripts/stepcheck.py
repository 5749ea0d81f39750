#!/usr/bin/env python3
import argparse
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from maevolt import measure  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/maevolt.toml"
HALVED = "tolscale=0.5"

# BENCHES AND THEIR FIGURES
# Each figure is compared as a count (equal), a voltage (within 1 mV) or a ratio (within 0.2 %).
REGULATION = {
    "bench": "regulation",
    "corner": "tt",
    "waves": ["regulation.dat"],
    "counts": ["fires_per_crossing", "crossings", "rescue_activations"],
    "volts": ["vout_mean_v"],
    "ratios": ["efficiency_pct", "transfer_us"],
}

# The strap and the preset are set on every regulation run, so that the rows of the other mode fold
# into the same single run.
BENCHES = {
    "regulation": {**REGULATION, "at": ["iload=100u", "third=0", "vpreset=1.63"]},
    "regulation_third": {**REGULATION, "at": ["iload=10u", "third=1", "vpreset=0.895"]},
    # The first controller lost its state in this bench at ss_cold. The typical corner keeps the halved
    # run within 6 CPU minutes.
    "loadstep": {
        "bench": "loadstep",
        "corner": "tt",
        "at": [],
        "waves": ["loadstep.dat"],
        "counts": ["steps", "rescue_after_step"],
        "volts": ["vout_min_v", "steps_mean_v"],
        "ratios": ["recovery_us"],
    },
}
VOLT_TOLERANCE = 1e-3
RATIO_TOLERANCE = 2e-3


def simulate(check, folder, halved):
    at = BENCHES[check]["at"] + ([HALVED] if halved else [])
    bench = BENCHES[check]["bench"]
    command = ["signoff", "sim", CONFIG, bench, "-j", "1", "--corner", BENCHES[check]["corner"], "--samples", "0", "--out", str(folder)]
    for item in at:
        command += ["--at", item]
    # signoff exits with 1 when a row is missed, which a row judged at a corner other than its own always is
    # here. A run that gave no figures fails the comparison instead.
    log = folder.parent / f"{folder.name}.txt"
    with open(log, "w") as handle:
        process = subprocess.Popen(command, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    code = os.waitstatus_to_exitcode(status)
    if code not in (0, 1):
        raise RuntimeError(f"{' '.join(command)} failed with exit code {code}, see {log}")
    return usage.ru_utime + usage.ru_stime


def run_log(folder, bench):
    logs = sorted(Path(folder, "spec", bench).glob("*/run.log"))
    if len(logs) != 1:
        raise RuntimeError(f"{folder} holds {len(logs)} run logs of {bench}, not one")
    return logs[0]


def fire_counts(log, names):
    counts = []
    for name in names:
        columns = ["v(fire_a)", "v(fire_b)"] if name.startswith("ctrl") else ["v(xdut.fire_a)", "v(xdut.fire_b)"]
        wave = measure.read_wrdata(log.parent / name, columns)
        counts += [int(measure.crossings(wave["time"], wave[column], 0.8).size) for column in columns]
    return counts


def compare(bench, base_log, half_log):
    rules = BENCHES[bench]
    base, half = measure.read_figures(base_log.parent), measure.read_figures(half_log.parent)
    rows, failed = [], False
    for kind in ("counts", "volts", "ratios"):
        for name in rules[kind]:
            if name not in base or name not in half:
                rows.append((name, base.get(name), half.get(name), "missing"))
                failed = True
                continue
            first, second = base[name], half[name]
            if kind == "counts":
                ok = first == second
            elif kind == "volts":
                ok = abs(first - second) <= VOLT_TOLERANCE
            else:
                ok = abs(first - second) <= RATIO_TOLERANCE * abs(first)
            rows.append((name, first, second, "equal" if ok and kind == "counts" else "within" if ok else "differs"))
            failed |= not ok
    base_fires, half_fires = fire_counts(base_log, rules["waves"]), fire_counts(half_log, rules["waves"])
    ok = base_fires == half_fires
    rows.append(("fires of A and B", base_fires, half_fires, "equal" if ok else "differs"))
    failed |= not ok
    return rows, failed


def main():
    parser = argparse.ArgumentParser(description="Reruns the regulation and load-step benches with halved step control")
    parser.add_argument("--out", default="build/stepcheck", help="folder of the four runs")
    parser.add_argument("--compare-only", action="store_true", help="compare the runs already in the folder")
    args = parser.parse_args()
    out = (ROOT / args.out).resolve()
    out.mkdir(parents=True, exist_ok=True)

    jobs = [(bench, out / f"{bench}_{label}", label == "halved") for bench in BENCHES for label in ("default", "halved")]
    if args.compare_only:
        seconds = {job[1].name: float("nan") for job in jobs}
    else:
        # Two runs at a time, one ngspice thread each.
        with ThreadPoolExecutor(max_workers=2) as pool:
            seconds = dict(zip([job[1].name for job in jobs], pool.map(lambda job: simulate(*job), jobs)))

    failed = False
    for bench in BENCHES:
        base_log = run_log(out / f"{bench}_default", BENCHES[bench]["bench"])
        half_log = run_log(out / f"{bench}_halved", BENCHES[bench]["bench"])
        rows, bench_failed = compare(bench, base_log, half_log)
        failed |= bench_failed
        print(f"{bench} at {BENCHES[bench]['corner']}: {base_log.parent} ({seconds[f'{bench}_default']:.0f} CPU s) against "
              f"{half_log.parent} ({seconds[f'{bench}_halved']:.0f} CPU s)")
        for name, first, second, verdict in rows:
            print(f"  {name:28} {first!s:>14} {second!s:>14}  {verdict}")
    print("STEPCHECK FAIL" if failed else "STEPCHECK PASS")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
