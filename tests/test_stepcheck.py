import importlib.util
from pathlib import Path

import numpy as np
import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "stepcheck.py"
spec = importlib.util.spec_from_file_location("stepcheck", SCRIPT)
stepcheck = importlib.util.module_from_spec(spec)
spec.loader.exec_module(stepcheck)


def run(folder, figures, fires_a, fires_b):
    folder.mkdir()
    lines = [f"{name} = {value}" for name, value in figures.items()]
    (folder / "run.log").write_text("\n".join(["ngspice noise line", *lines, "ngspice-45 done"]) + "\n")
    time = np.arange(0, 10e-6, 10e-9)
    fire_a, fire_b = np.zeros_like(time), np.zeros_like(time)
    for start in fires_a:
        fire_a[(time >= start) & (time < start + 50e-9)] = 1.65
    for start in fires_b:
        fire_b[(time >= start) & (time < start + 50e-9)] = 1.65
    np.savetxt(folder / "regulation.dat", np.column_stack([time, fire_a, fire_b]),
               header="time v(xdut.fire_a) v(xdut.fire_b)", comments=" ")
    return folder / "run.log"


FIGURES = {"fires_per_crossing": 1, "crossings": 7, "rescue_activations": 0, "vout_mean_v": 1.6579,
           "efficiency_pct": 58.90, "transfer_us": 0.4517}


def verdicts(rows):
    return {name: verdict for name, _, _, verdict in rows}


def test_equal_runs_pass(tmp_path):
    base = run(tmp_path / "base", FIGURES, [1e-6, 3e-6], [2e-6])
    half = run(tmp_path / "half", {**FIGURES, "vout_mean_v": 1.6584, "efficiency_pct": 58.95}, [1.001e-6, 3e-6], [2e-6])
    rows, failed = stepcheck.compare("regulation", base, half)
    assert not failed
    assert verdicts(rows)["fires of A and B"] == "equal"


@pytest.mark.parametrize("change", [{"vout_mean_v": 1.6594}, {"efficiency_pct": 59.05}, {"crossings": 8}])
def test_a_moved_figure_fails_in_either_order(tmp_path, change):
    base = run(tmp_path / "base", FIGURES, [1e-6], [2e-6])
    moved = run(tmp_path / "moved", {**FIGURES, **change}, [1e-6], [2e-6])
    name = next(iter(change))
    for first, second in ((base, moved), (moved, base)):
        rows, failed = stepcheck.compare("regulation", first, second)
        assert failed
        assert verdicts(rows)[name] == "differs"


def test_an_extra_fire_fails(tmp_path):
    base = run(tmp_path / "base", FIGURES, [1e-6, 3e-6], [2e-6])
    extra = run(tmp_path / "extra", FIGURES, [1e-6, 3e-6], [2e-6, 4e-6])
    rows, failed = stepcheck.compare("regulation", base, extra)
    assert failed
    assert verdicts(rows)["fires of A and B"] == "differs"


def test_a_missing_figure_fails(tmp_path):
    base = run(tmp_path / "base", FIGURES, [1e-6], [2e-6])
    short = run(tmp_path / "short", {key: value for key, value in FIGURES.items() if key != "vout_mean_v"}, [1e-6], [2e-6])
    rows, failed = stepcheck.compare("regulation", base, short)
    assert failed
    assert verdicts(rows)["vout_mean_v"] == "missing"
