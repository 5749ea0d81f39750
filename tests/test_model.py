import dataclasses
import json
import math

import pytest

from maevolt import model, model_bench


def ideal(**changes):
    values = dict(
        c_f=20e-12, c_rail=2e-9, v_fire=1.65, v_rescue=1.584, ramp_fire=5e3, comparator_a=0.0, t_fire=0.0,
        t_p=1e-15, t_r=50e-9, e_ctrl=0.0, i_rail=0.0, i_rescue=1e-3,
        network=(model.NetworkPoint(3.0, 1.0, 2 / 3, 0.0), model.NetworkPoint(3.6, 1.0, 2 / 3, 0.0)),
        quiescent=(model.QuiescentPoint(3.0, 0.0), model.QuiescentPoint(3.6, 0.0)))
    values.update(changes)
    return model.Parameters(**values)


# NETWORK

def test_ideal_network_rests_at_two_thirds():
    assert model.charge_per_transfer(20e-12, 3.3, 2.2) == pytest.approx(0, abs=1e-24)
    assert model.charge_per_transfer(20e-12, 3.3, 1.65) == pytest.approx(49.5e-12, rel=1e-9)
    point = model.operate(ideal(i_rail=0.0), 3.3, 0.0)
    assert point["mode"] == "hysteretic"


def test_back_to_back_with_no_load_reaches_two_thirds():
    # With no threshold in reach the transfers run back to back and the rail settles where q = 0.
    params = ideal(v_fire=2.5, v_rescue=1.0)
    point = model.operate(params, 3.3, 0.0)
    assert point["mode"] == "back-to-back"
    assert point["vout_mean_v"] == pytest.approx(2.2, abs=1e-9)


def test_slow_limit_resistance_of_two_thirds_series_parallel():
    assert model.r_ssl(20e-12, 1e6) == pytest.approx(2 / (9 * 20e-12 * 1e6))
    # The resistance is what the charge per transfer says: I = f q = (2/3 V_IN - V) / R.
    rate, v_in, v_out = 2e6, 3.3, 1.7
    current = rate * model.charge_per_transfer(20e-12, v_in, v_out)
    assert (2 / 3 * v_in - v_out) / current == pytest.approx(model.r_ssl(20e-12, rate))


def test_output_resistance_between_limits():
    assert model.r_out(20e-12, 1e6, 40e-9, 0.0) == model.r_ssl(20e-12, 1e6)
    tau, t_p, rate = 1e-6, 1e-9, 1e6
    assert model.r_out(20e-12, rate, t_p, tau) == pytest.approx(model.r_fsl(tau, 20e-12, rate * t_p), rel=1e-3)
    assert model.settling_tau(10e-9, 1 - math.exp(-2)) == pytest.approx(5e-9)
    assert model.settling_tau(10e-9, 1.01) == 0.0


def test_mean_of_the_sawtooth():
    # No delay and no pulse: the rail jumps from the threshold by q / C and falls back.
    point = model.operate(ideal(), 3.3, 100e-6)
    q = 49.5e-12
    assert point["vout_mean_v"] == pytest.approx(1.65 + q / (2 * 2.02e-9), abs=0.2e-3)
    assert point["ripple_mv"] == pytest.approx(1e3 * q / 2.02e-9, rel=0.02)
    assert point["transfer_us"] == pytest.approx(1e6 * q / 100e-6, rel=0.02)


def test_undershoot_lowers_the_mean():
    slow = model.operate(ideal(comparator_a=1e-4, t_fire=5e-9), 3.3, 100e-6)
    fast = model.operate(ideal(), 3.3, 100e-6)
    assert slow["vout_mean_v"] < fast["vout_mean_v"] - 1e-3


def test_ideal_efficiency():
    point = model.operate(ideal(), 3.3, 100e-6)
    assert point["efficiency_pct"] == pytest.approx(100 * point["vout_mean_v"] / 2.2, rel=1e-6)


def test_double_flying_capacitance():
    one = model.operate(ideal(), 3.3, 100e-6)
    two = model.operate(ideal(c_f=40e-12), 3.3, 100e-6)
    assert two["ripple_mv"] == pytest.approx(2 * one["ripple_mv"], rel=0.03)
    assert two["transfer_us"] == pytest.approx(2 * one["transfer_us"], rel=0.03)
    assert two["vout_mean_v"] > one["vout_mean_v"]
    # Back to back the larger capacitor holds the rail higher.
    heavy_one = model.operate(ideal(v_fire=2.1, v_rescue=1.0), 3.3, 500e-6)
    heavy_two = model.operate(ideal(c_f=40e-12, v_fire=2.1, v_rescue=1.0), 3.3, 500e-6)
    assert heavy_one["mode"] == heavy_two["mode"] == "back-to-back"
    assert heavy_two["vout_mean_v"] > heavy_one["vout_mean_v"]


def test_rescue_takes_the_overload():
    point = model.operate(ideal(t_r=500e-9), 3.0, 150e-6)
    assert point["mode"] == "rescue"
    assert point["rescue_ua"] > 0
    with pytest.raises(model.ModelError):
        model.operate(ideal(t_r=500e-9, i_rescue=10e-6), 3.0, 150e-6)


# COMPARATOR

def test_comparator_coefficient_from_two_ramps():
    a, v_static, nominal = 1e-4, 1.652, 1.65
    v_trip = v_static - a * math.sqrt(model.SLOW_RAMP)
    delay = (nominal - (v_static - a * math.sqrt(1e5))) / 1e5
    assert model.comparator_a(delay, v_trip - nominal, 1e5) == pytest.approx(a, rel=1e-9)
    params = ideal(comparator_a=a, v_fire=v_static - a * math.sqrt(5e3))
    assert model.static_threshold(params) == pytest.approx(v_static)
    with pytest.raises(model.ModelError):
        model.comparator_a(delay, 0.0, 1e2)


# PARAMETERS

def test_points_in_either_order():
    points = (model.NetworkPoint(3.0, 0.9, 0.66, 5e-12), model.NetworkPoint(3.6, 1.0, 0.68, 7e-12))
    forward = ideal(network=points).network_at(3.3)
    backward = ideal(network=points[::-1]).network_at(3.3)
    assert forward == backward
    assert forward.charge_ratio == pytest.approx(0.95)
    assert forward.drive_charge == pytest.approx(6e-12)


def test_parameters_round_trip():
    params = ideal()
    assert model.Parameters.from_json(params.to_json()) == params


@pytest.mark.parametrize("change", [{"c_f": -20e-12}, {"c_rail": 0.0}, {"t_r": float("nan")}, {"v_rescue": 1.7},
                                    {"e_ctrl": "3p"}, {"network": ()}])
def test_bad_parameters_fail(change):
    with pytest.raises(model.ModelError):
        ideal(**change)


def test_garbled_or_missing_parameters_fail():
    data = json.loads(ideal().to_json())
    del data["t_p"]
    with pytest.raises(model.ModelError):
        model.Parameters.from_json(json.dumps(data))
    with pytest.raises(model.ModelError):
        model.Parameters.from_json("{c_f: 20p")
    data = json.loads(ideal().to_json())
    data["network"][0]["charge_ratio"] = None
    with pytest.raises(model.ModelError):
        model.Parameters.from_json(json.dumps(data))


# BENCH

def test_set_params():
    text = ".param tp=20n\n.param period={6*tp}\n"
    assert model_bench.set_params(text, {"tp": "23n"}).splitlines()[0] == ".param tp=23n"
    with pytest.raises(model_bench.BenchError):
        model_bench.set_params(text, {"ntr": 6})


def test_compose(tmp_path):
    deck = tmp_path / "benches" / "one.sp"
    deck.parent.mkdir()
    deck.write_text("title\n.param tp=20n\n.include ../cells/a.spice\n.end\n")
    text = model_bench.compose(deck, "* tt\n.param vdd=3.3\n", "/x/cells.spice", {"tp": "30n"}, {"vdd": 3.0})
    lines = text.splitlines()
    assert lines[0] == "title"
    assert ".param vdd=3.0" in lines and ".include /x/cells.spice" in lines and ".param tp=30n" in lines
    assert f".include {tmp_path / 'cells' / 'a.spice'}" in lines


def test_run_reads_figures_and_fails_on_errors(tmp_path):
    good = "figures\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nlet current_ma = -i(v1)*1e3\nprint current_ma\n.endc\n.end\n"
    assert model_bench.run("good", good, tmp_path)["current_ma"] == pytest.approx(1.0)
    bad = "figures\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nlet x = nothere(1)\nprint x\n.endc\n.end\n"
    with pytest.raises(model_bench.BenchError):
        model_bench.run("bad", bad, tmp_path)
    with pytest.raises(model_bench.BenchError):
        model_bench.need({"a": 1.0}, ["a", "b"], "bench")
