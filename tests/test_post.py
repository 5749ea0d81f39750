import numpy as np
import pytest

from maevolt import measure, post


def square(time, starts, width, high):
    signal = np.zeros_like(time)
    for start in starts:
        signal[(time >= start) & (time < start + width)] = high
    return signal


def write(folder, name, columns):
    names = list(columns)
    table = np.column_stack([columns[key] for key in names])
    np.savetxt(folder / f"{name}.dat", table, header=" ".join(names), comments=" ")


@pytest.fixture
def run_folder(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    return tmp_path


def toggle(time, edges, delay):
    level = np.zeros_like(time)
    for at in edges:
        level[time >= at + delay] = 1.65 - level[time >= at + delay]
    return level


def regulation_wave(fires, below_starts, rescue_starts=()):
    time = np.arange(0, 40e-6, 5e-9)
    fire_a = square(time, fires[0::2], 20e-9, 1.65)
    fire_b = square(time, fires[1::2], 20e-9, 1.65)
    return {"time": time,
            "v(xdut.xctrl.phase)": toggle(time, fires, 0.0),
            "v(xdut.xctrl.done)": toggle(time, fires, 60e-9),
            "v(xdut.below)": square(time, below_starts, 100e-9, 1.65),
            "v(xdut.fire_a)": fire_a, "v(xdut.fire_b)": fire_b,
            "v(xdut.rescue_on_n)": 3.3 - square(time, rescue_starts, 100e-9, 3.3)}


def test_regulation_counts_one_fire_per_crossing(run_folder):
    starts = np.arange(1, 31) * 1e-6
    write(run_folder, "regulation", regulation_wave(starts + 60e-9, starts))
    figures = post.regulation()
    assert figures["fires_per_crossing"] == 1
    assert figures["crossings"] == 15
    assert figures["rescue_activations"] == 0
    # below rises 60 ns ahead of each fire and falls 40 ns after it; the done latch re-arms 60 ns after it
    assert figures["release_ns"] == pytest.approx(40.0, abs=6)
    assert figures["rearm_ns"] == pytest.approx(60.0, abs=6)
    assert figures["rearm_margin_ns"] == pytest.approx(20.0, abs=6)


def test_regulation_finds_a_double_fire_and_a_rescue(run_folder):
    starts = np.arange(1, 31) * 1e-6
    fires = sorted([*(starts + 60e-9), 15.2e-6])
    write(run_folder, "regulation", regulation_wave(fires, starts, rescue_starts=[12.5e-6]))
    figures = post.regulation()
    assert figures["fires_per_crossing"] == 2
    assert figures["rescue_activations"] == 1


def test_regulation_run_too_short_fails(run_folder):
    starts = np.arange(1, 11) * 1e-6
    write(run_folder, "regulation", regulation_wave(starts + 60e-9, starts))
    with pytest.raises(measure.MeasureError, match="never came"):
        post.regulation()


def test_loadstep_recovery(run_folder):
    time = np.linspace(0, 10e-6, 10001)
    current = np.where(time < 2e-6, 10e-6, 200e-6)
    vout = np.where((time > 2e-6) & (time < 3.5e-6), 1.55, 1.62)
    write(run_folder, "loadstep", {"time": time, "v(vout)": vout, "i(vsense)": current})
    assert post.loadstep()["recovery_us"] == pytest.approx(1.5, abs=0.01)


def test_startup_settle_and_peak(run_folder):
    time = np.linspace(0, 60e-6, 6001)
    vout = np.clip(time / 20e-6 * 1.6, 0, 1.6)
    vout[(time > 30e-6) & (time < 31e-6)] = 1.8
    starts = np.arange(35, 59, 4) * 1e-6
    write(run_folder, "startup", {"time": time, "v(vout)": vout,
                                  "v(xdut.fire_a)": square(time, starts[0::2], 20e-9, 1.65),
                                  "v(xdut.fire_b)": square(time, starts[1::2], 20e-9, 1.65)})
    figures = post.startup()
    assert figures["settle_us"] == pytest.approx(31.0, abs=0.02)
    assert figures["peak_rail_v"] == pytest.approx(1.8)
    assert figures["fires_after_settle"] == 6


def test_missing_run_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert post.main(["startup"]) == 1


def test_unknown_bench_is_refused():
    assert post.main(["nokit"]) == 2


def test_linestep_mean_shift_keeps_its_size(run_folder):
    time = np.linspace(0, 200e-6, 20001)
    vsrc = np.where(time < 100e-6, 3.6, 3.0)
    vout = np.where(time < 100e-6, 1.65, 1.62)
    starts = np.arange(1, 200, 5) * 1e-6
    write(run_folder, "linestep", {"time": time, "v(vout)": vout, "v(vsrc)": vsrc,
                                   "v(xdut.fire_a)": square(time, starts[0::2], 20e-9, 1.65),
                                   "v(xdut.fire_b)": square(time, starts[1::2], 20e-9, 1.65)})
    figures = post.linestep()
    assert figures["mean_before_v"] == pytest.approx(1.65)
    assert figures["mean_after_v"] == pytest.approx(1.62)
    assert figures["mean_shift_mv"] == pytest.approx(30.0, abs=0.01)
