import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import model_records  # noqa: E402
from maevolt import measure, model  # noqa: E402
from test_model import ideal  # noqa: E402

CASES = Path(__file__).parent / "cases"


def test_transistor_points_by_corner_and_load():
    found = model_records.transistor_points(CASES / "regulation_runs")
    assert sorted(found["tt"]) == [(10.0, 42.1), (200.0, 60.2)]


def test_transistor_points_fail_on_a_garbled_or_missing_log(tmp_path):
    with pytest.raises(measure.MeasureError):
        model_records.transistor_points(CASES / "regulation_garbled")
    with pytest.raises(measure.MeasureError):
        model_records.transistor_points(tmp_path)


def test_misses_inside_the_load_range_only():
    row = {"load_ua": 100, "vout_mean_v": 1.57, "ripple_mv": 55.0}
    assert model_records.misses(row) == ["mean 1.5700 V", "ripple 55.0 mV"]
    assert model_records.misses({**row, "vout_mean_v": 1.76, "ripple_mv": 20.0}) == ["mean 1.7600 V"]
    assert model_records.misses({**row, "load_ua": 300}) == []
    assert model_records.misses({"load_ua": 10, "error": "overload"}) == ["overload"]


def test_records_from_parameters(tmp_path):
    folder = tmp_path / "run" / "spec" / "model" / "tt"
    folder.mkdir(parents=True)
    (folder / "model_parameters.json").write_text(ideal().to_json())
    found = model_records.points([tmp_path / "run"])
    assert list(found) == ["tt"]
    assert model_records.write_table(found, tmp_path / "records.md", "test run") == 0
    with pytest.raises(model.ModelError):
        model_records.points([tmp_path / "empty"])
