import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "logic_sim.py"
CASES = Path(__file__).resolve().parent / "cases"
spec = importlib.util.spec_from_file_location("logic_sim", SCRIPT)
logic_sim = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic_sim)

# The SDF and report cases are cut from the sta runs of scripts/logic_sim.py.


def case(name):
    return (CASES / name).read_text()


def iopaths(sdf, instance):
    lines = sdf.splitlines()
    start = next(at for at, line in enumerate(lines) if f"(INSTANCE {instance})" in line)
    found = []
    for line in lines[start + 1:]:
        if "(INSTANCE" in line:
            break
        if "(IOPATH" in line:
            found.append(line.strip())
    return found


def test_plain_names_keep_the_structure():
    plain = logic_sim.plain_names(case("logic_netlist.v"))
    assert "\\" not in plain
    assert "sky130_fd_sc_hd__a2111oi_0 g_ring_3_u_stage  (" in plain
    assert ".A1(ring_3 )," in plain and ".Y(ring_4 )" in plain
    assert "u_fire_a (" in plain


def test_plain_names_refuse_a_clash():
    with pytest.raises(logic_sim.BenchError, match="ring"):
        logic_sim.plain_names(case("logic_netlist_clash.v"))


def test_zero_arcs_are_found_in_order():
    assert logic_sim.zero_iopaths(case("logic_sta.sdf")) == [
        ("_09_", "B", "Y"), ("_09_", "B", "Y"), ("_17_", "RESET_B", "Q"), ("g_ring_10_u_stage", "A1", "Y")]


def test_report_gives_rise_and_fall_of_each_arc_set():
    arcs = logic_sim.read_dcalc(case("logic_dcalc.txt"))
    assert arcs[("_09_", "B", "Y")] == [{"rise": 0.2181, "fall": 0.1915}, {"fall": 0.1488, "rise": 0.3020}]
    assert arcs[("_17_", "RESET_B", "Q")] == [{"fall": 0.3227}]
    assert arcs[("g_ring_10_u_stage", "A1", "Y")] == [{"fall": 0.2458, "rise": 0.5441}]


def test_patched_sdf_has_the_reported_delays():
    sdf = logic_sim.patch_sdf(case("logic_sta.sdf"), logic_sim.read_dcalc(case("logic_dcalc.txt")))
    assert iopaths(sdf, "_09_") == ["(IOPATH A Y (0.2156) (0.1915))", "(IOPATH A Y (0.3178) (0.1546))",
                                    "(IOPATH B Y (0.2181) (0.1915))", "(IOPATH B Y (0.3020) (0.1488))"]
    assert iopaths(sdf, "_17_")[1] == "(IOPATH RESET_B Q () (0.3227))"
    assert iopaths(sdf, "g_ring_10_u_stage")[0] == "(IOPATH A1 Y (0.5441) (0.2458))"
    assert "(VOLTAGE 1.800)" in sdf and logic_sim.zero_iopaths(sdf) == []


def test_larger_value_of_a_triple_in_either_order():
    sdf = logic_sim.patch_sdf(case("logic_triples.sdf"), {})
    assert iopaths(sdf, "g_ring_5_u_stage") == ["(IOPATH A1 Y (0.3317) (0.1449))"]
    assert '(PROCESS "1.000::1.000")' in sdf


def test_a_zero_arc_without_a_report_fails():
    arcs = logic_sim.read_dcalc(case("logic_dcalc.txt"))
    del arcs[("_17_", "RESET_B", "Q")]
    with pytest.raises(logic_sim.BenchError, match="_17_ RESET_B Q"):
        logic_sim.patch_sdf(case("logic_sta.sdf"), arcs)


@pytest.mark.parametrize("name", ["logic_dcalc_garbled.txt", "logic_dcalc_no_delay.txt"])
def test_a_broken_report_fails(name):
    with pytest.raises(logic_sim.BenchError):
        logic_sim.read_dcalc(case(name))


def test_count_line_is_read():
    assert logic_sim.read_count(case("logic_output_good.txt"), "failures") == 3


@pytest.mark.parametrize("name", ["logic_output_missing.txt", "logic_output_twice.txt", "logic_output_garbled.txt"])
def test_a_missing_or_garbled_count_fails(name):
    with pytest.raises(logic_sim.BenchError):
        logic_sim.read_count(case(name), "failures")


def test_only_the_timing_check_warning_is_accepted():
    output = ("SDF WARNING: mv_ctrl.sdf:229: TIMINGCHECK not supported.\n"
              "SDF ERROR: mv_ctrl.sdf:9: Chosen value not defined.\nfailures = 0\n")
    assert logic_sim.sdf_problems(output) == ["SDF ERROR: mv_ctrl.sdf:9: Chosen value not defined."]
