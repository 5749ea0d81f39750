import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "energy_split.py"
spec = importlib.util.spec_from_file_location("energy_split", SCRIPT)
energy_split = importlib.util.module_from_spec(spec)
spec.loader.exec_module(energy_split)

LOGS = {
    "spec/regulation/tt_iload_100u/run.log": "pin_w = 3.0e-04 from= 1e-6 to= 5e-6\ntransfer_us = 0.5\n"
                                            "vout_mean_v = 1.65 from= 1e-6 to= 5e-6\n",
    "spec/network/tt/run.log": "drive_energy_pj = 10.0\n",
    "spec/ctrl/tt/post.log": "energy_pj = 3.0\n",
    "spec/quiescent/tt/run.log": "iin_ua = 5.0\n",
}


def folder(tmp_path, logs):
    for name, text in logs.items():
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / name).write_text(text)
    return tmp_path


def test_known_split(tmp_path):
    parts = dict(energy_split.split(folder(tmp_path, LOGS)))
    picojoules = {name: value * 1e12 for name, value in parts.items()}
    assert picojoules["from the input in all"] == pytest.approx(150.0)
    assert picojoules["delivered to the load"] == pytest.approx(82.5)
    assert picojoules["charge sharing of the 2/3 ratio"] == pytest.approx(27.5)
    assert picojoules["no-load input current over one transfer interval"] == pytest.approx(8.25)
    rest = [value for name, value in picojoules.items() if name.startswith("rest")][0]
    assert rest == pytest.approx(18.75)


def test_a_longer_transfer_moves_the_load_share_up(tmp_path):
    logs = dict(LOGS)
    logs["spec/regulation/tt_iload_100u/run.log"] = logs["spec/regulation/tt_iload_100u/run.log"].replace(
        "transfer_us = 0.5", "transfer_us = 1.0")
    parts = dict(energy_split.split(folder(tmp_path, logs)))
    assert parts["delivered to the load"] * 1e12 == pytest.approx(165.0)
    assert parts["from the input in all"] * 1e12 == pytest.approx(300.0)


@pytest.mark.parametrize("broken", ["spec/network/tt/run.log", "spec/ctrl/tt/post.log"])
def test_a_missing_or_garbled_figure_fails(tmp_path, broken):
    logs = dict(LOGS)
    logs[broken] = "energy_pj = not a number\ndrive_energy_pj =\n"
    with pytest.raises(SystemExit):
        energy_split.split(folder(tmp_path, logs))
