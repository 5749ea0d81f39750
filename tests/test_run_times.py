import importlib.util
import os
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "run_times.py"
spec = importlib.util.spec_from_file_location("run_times", SCRIPT)
run_times = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run_times)


def run(folder, start, end):
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text("deck\n")
    (folder / "run.log").write_text("log\n")
    os.utime(folder / "run.sp", (start, start))
    os.utime(folder / "run.log", (end, end))


def test_seconds_run_from_the_deck_to_the_last_file(tmp_path):
    run(tmp_path / "a", 1000.0, 1090.0)
    assert run_times.run_seconds(tmp_path / "a") == pytest.approx(90.0)


@pytest.mark.parametrize("longer", ["linestep", "regulation"])
def test_longest_and_total_in_either_order(tmp_path, capsys, longer):
    shorter = "regulation" if longer == "linestep" else "linestep"
    run(tmp_path / f"spec/{shorter}/tt", 1000.0, 1030.0)
    run(tmp_path / f"spec/{longer}/tt", 1000.0, 1270.0)
    assert run_times.main([str(tmp_path)]) == 0
    last = capsys.readouterr().out.strip().splitlines()[-1]
    assert last == f"2 runs, 5.0 minutes in all, the longest 270 s (spec/{longer}/tt)"


def test_a_run_without_its_deck_fails(tmp_path):
    (tmp_path / "a").mkdir()
    (tmp_path / "a" / "run.log").write_text("log\n")
    with pytest.raises(SystemExit):
        run_times.run_seconds(tmp_path / "a")


def test_a_folder_without_runs_fails(tmp_path):
    assert run_times.main([str(tmp_path)]) == 1
