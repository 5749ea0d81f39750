import numpy as np
import pytest

from maevolt import measure, post
from test_post import run_folder, square, write  # noqa: F401 (run_folder is a fixture)

NODES = [f"v(xdut.xnet{network}.{node})" for network in "ab" for node in ("t1", "b1", "t2", "b2")]


def modechange_wave(low_node, low_value, high_node, high_value):
    """Strap up at 2 us; the rail falls from 1.65 V at 4 us to 0.90 V at 20 us and stays there."""
    time = np.linspace(0, 40e-6, 40001)
    vin = np.full_like(time, 3.3)
    wave = {"time": time, "v(vout)": np.interp(time, [0, 4e-6, 20e-6], [1.65, 1.65, 0.90]), "v(vin)": vin,
            "v(third)": np.where(time >= 2e-6, 3.3, 0.0)}
    starts = np.arange(22, 38, 2) * 1e-6
    wave["v(xdut.fire_a)"] = square(time, starts[0::2], 20e-9, 1.65)
    wave["v(xdut.fire_b)"] = square(time, starts[1::2], 20e-9, 1.65)
    for name in NODES:
        wave[name] = np.full_like(time, 0.9)
    wave[low_node] = np.where((time > 3e-6) & (time < 3.1e-6), low_value, 0.9)
    wave[high_node] = np.where((time > 5e-6) & (time < 5.1e-6), high_value, 0.9)
    return wave


def test_modechange_figures(run_folder):
    write(run_folder, "modechange", modechange_wave(NODES[3], -0.21, NODES[4], 3.45))
    figures = post.modechange()
    assert figures["node_min_v"] == pytest.approx(-0.21)
    assert figures["node_above_vin_v"] == pytest.approx(0.15)
    assert figures["peak_rail_v"] == pytest.approx(1.65)
    # the rail enters 0.95 V at 4 + 0.70 / 0.75 * 16 us, 2 us after the strap's edge
    assert figures["window_us"] == pytest.approx(4 + 0.70 / 0.75 * 16 - 2, abs=0.01)
    assert figures["fires_in_window"] == 8


def test_modechange_worst_node_in_either_network(run_folder):
    write(run_folder, "modechange", modechange_wave(NODES[7], -0.35, NODES[0], 3.2))
    first = post.modechange()
    write(run_folder, "modechange", modechange_wave(NODES[0], -0.35, NODES[7], 3.2))
    second = post.modechange()
    assert first["node_min_v"] == second["node_min_v"] == pytest.approx(-0.35)
    assert first["node_above_vin_v"] == second["node_above_vin_v"] == pytest.approx(-0.1)


def test_modechange_without_a_strap_edge_fails(run_folder):
    wave = modechange_wave(NODES[3], -0.2, NODES[4], 3.4)
    wave["v(third)"] = np.zeros_like(wave["time"])
    write(run_folder, "modechange", wave)
    with pytest.raises(measure.MeasureError, match="strap"):
        post.modechange()


def test_modechange_missing_node_fails(run_folder):
    wave = modechange_wave(NODES[3], -0.2, NODES[4], 3.4)
    del wave[NODES[5]]
    write(run_folder, "modechange", wave)
    with pytest.raises(measure.MeasureError):
        post.modechange()


def startup_wave():
    time = np.linspace(0, 30e-6, 3001)
    vout = np.interp(time, [0, 10e-6, 30e-6], [0.0, 0.92, 0.90])
    starts = np.arange(12, 28, 2) * 1e-6
    return {"time": time, "v(vout)": vout, "v(xdut.fire_a)": square(time, starts[0::2], 20e-9, 1.65),
            "v(xdut.fire_b)": square(time, starts[1::2], 20e-9, 1.65)}


def test_startup_window_of_the_third_mode(run_folder, monkeypatch):
    write(run_folder, "startup", startup_wave())
    monkeypatch.setenv("SIGNOFF_THIRD", "1")
    # 0.85 V is reached at 0.85 / 0.92 * 10 us on the way up
    assert post.startup()["settle_us"] == pytest.approx(0.85 / 0.92 * 10, abs=0.01)
    monkeypatch.setenv("SIGNOFF_THIRD", "0")
    with pytest.raises(measure.MeasureError, match="outside the band"):
        post.startup()


def test_startup_garbled_mode_fails(run_folder, monkeypatch):
    write(run_folder, "startup", startup_wave())
    monkeypatch.setenv("SIGNOFF_THIRD", "one")
    with pytest.raises(measure.MeasureError, match="third"):
        post.startup()
    monkeypatch.setenv("SIGNOFF_THIRD", "0.5")
    with pytest.raises(measure.MeasureError, match="third"):
        post.startup()
