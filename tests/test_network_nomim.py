import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("network_nomim", ROOT / "scripts" / "network_nomim.py")
network_nomim = importlib.util.module_from_spec(spec)
spec.loader.exec_module(network_nomim)

CASE = (ROOT / "tests" / "cases" / "nomim_network.spice").read_text()


def capacitors(text):
    return {line.split()[0]: float(line.split()[3]) for line in text.splitlines() if line.startswith("C")}


def test_each_pair_loses_one_unit_a_device():
    found = capacitors(network_nomim.strip(CASE))
    assert found["Cw1"] == pytest.approx(100e-15 - 2 * 43.8e-15)
    assert found["Cw2"] == pytest.approx(200e-15 - 3 * 43.8e-15)
    assert found["Cw3"] == pytest.approx(5e-15)


def test_a_pair_without_coupling_fails():
    with pytest.raises(network_nomim.NetlistError, match="no extracted coupling"):
        network_nomim.strip(CASE.replace("Cw2 c d 2.0e-13\n", ""))


def test_less_coupling_than_the_duplicate_fails():
    with pytest.raises(network_nomim.NetlistError, match="less than"):
        network_nomim.strip(CASE.replace("Cw1 b a 1.0e-13", "Cw1 b a 5.0e-14"))


def test_a_netlist_without_mim_fails(tmp_path):
    path = tmp_path / "empty.spice"
    path.write_text(".subckt net a b\nCw1 a b 1e-15\n.ends\n")
    assert network_nomim.main([str(path), str(tmp_path / "out")]) == 1
    assert network_nomim.main([str(tmp_path / "missing.spice"), str(tmp_path / "out")]) == 1
