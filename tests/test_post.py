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
    assert figures["crossings"] == 1
    assert figures["rescue_activations"] == 0
    # below rises 60 ns ahead of each fire and falls 40 ns after it; the done latch re-arms 60 ns after it
    assert figures["release_ns"] == pytest.approx(40.0, abs=6)
    assert figures["rearm_ns"] == pytest.approx(60.0, abs=6)
    assert figures["rearm_margin_ns"] == pytest.approx(20.0, abs=6)


def test_regulation_finds_a_double_fire_and_a_rescue(run_folder):
    starts = np.arange(1, 31) * 1e-6
    fires = sorted([*(starts + 60e-9), 4.2e-6])
    write(run_folder, "regulation", regulation_wave(fires, starts, rescue_starts=[3.5e-6]))
    figures = post.regulation(measured=4)
    assert figures["fires_per_crossing"] == 2
    assert figures["rescue_activations"] == 1


def test_regulation_run_too_short_fails(run_folder):
    starts = np.arange(1, 5) * 1e-6
    write(run_folder, "regulation", regulation_wave(starts + 60e-9, starts))
    with pytest.raises(measure.MeasureError, match="never came"):
        post.regulation()


def loadstep_wave(dips, rescue_starts=()):
    """Steps up at 2, 6 and 10 us and down at 4 and 8 us; the rail sits at 1.55 V for each given dip."""
    time = np.linspace(0, 12e-6, 12001)
    current = np.full_like(time, 10e-6)
    for up in (2e-6, 6e-6, 10e-6):
        current[(time >= up) & (time < up + 2e-6)] = 200e-6
    vout = np.full_like(time, 1.62)
    for up, dip in zip((2e-6, 6e-6, 10e-6), dips):
        vout[(time > up) & (time < up + dip)] = 1.55
    fires = np.arange(1, 12) * 1e-6 + 0.5e-6
    return {"time": time, "v(vout)": vout, "i(vsense)": current,
            "v(xdut.fire_a)": square(time, fires[0::2], 20e-9, 1.65),
            "v(xdut.fire_b)": square(time, fires[1::2], 20e-9, 1.65),
            "v(xdut.rescue_on_n)": 3.3 - square(time, rescue_starts, 100e-9, 3.3)}


@pytest.mark.parametrize("dips", [(1.5e-6, 0.5e-6, 1.0e-6), (0.5e-6, 1.0e-6, 1.5e-6)])
def test_loadstep_takes_the_worst_recovery(run_folder, dips):
    write(run_folder, "loadstep", loadstep_wave(dips))
    figures = post.loadstep()
    assert figures["recovery_us"] == pytest.approx(1.5, abs=0.01)
    assert figures["steps"] == 3
    assert figures["rescue_after_step"] == 0
    # fires from 2.5 to 11.5 us: 9 us, of which 2.5 us sit 70 mV low in either order of the dips
    assert figures["steps_mean_v"] == pytest.approx(1.62 - 0.07 * 2.5 / 9, abs=1e-4)


def test_loadstep_counts_rescue_only_after_the_first_step(run_folder):
    write(run_folder, "loadstep", loadstep_wave((0.2e-6,) * 3, rescue_starts=[1e-6, 7e-6]))
    assert post.loadstep()["rescue_after_step"] == 1


def test_loadstep_rail_still_low_at_the_next_step_fails(run_folder):
    write(run_folder, "loadstep", loadstep_wave((2.5e-6, 0.2e-6, 0.2e-6)))
    with pytest.raises(measure.MeasureError, match="still below"):
        post.loadstep()


def test_loadstep_needs_several_steps(run_folder):
    wave = loadstep_wave((0.2e-6,) * 3)
    wave["i(vsense)"] = np.where(wave["time"] < 2e-6, 10e-6, 200e-6)
    write(run_folder, "loadstep", wave)
    with pytest.raises(measure.MeasureError, match="not several"):
        post.loadstep()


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


# CONTROLLER BENCH

RAIL = 1.65
PULSE = 23e-9
REARM = 55e-9
STEP = 0.05e-9


def levels(time, edges, start_high=False):
    """A logic waveform that toggles at each edge."""
    signal = np.full_like(time, RAIL if start_high else 0.0)
    for at in edges:
        signal[time >= at] = RAIL - signal[time >= at]
    return signal


def controller(time, below, rst_n, stuck_after=None, repeat_network_at=None):
    """An event model of the controller on the time grid: fires while below is high, the controller is out
    of reset and one re-arm time has passed, on alternate networks starting with A."""
    fire = {"a": np.zeros_like(time), "b": np.zeros_like(time)}
    armed_at, network, end = 0.0, "a", -1.0
    for at, moment in enumerate(time):
        if rst_n[at] < RAIL / 2:
            armed_at, network, end = moment, "a", -1.0
            continue
        if stuck_after is not None and moment > stuck_after:
            continue
        if below[at] > RAIL / 2 and moment >= armed_at:
            if repeat_network_at is not None and abs(moment - repeat_network_at) < REARM:
                network = "b" if network == "a" else "a"
            current, end, armed_at = network, moment + PULSE, moment + REARM
            network = "b" if network == "a" else "a"
        if moment < end:
            fire[current][at] = RAIL
    return fire["a"], fire["b"]


def ctrl_waves(run_folder, **faults):
    fixed_time = np.arange(0, 1.6e-6, STEP)
    below = levels(fixed_time, [600e-9, 750e-9, 760e-9, 900e-9, 1050e-9, 1200e-9, 1220e-9, 1500e-9, 1510e-9],
                   start_high=True)
    rst_n = levels(fixed_time, [100e-9, 1210e-9, 1400e-9])
    fire_a, fire_b = controller(fixed_time, below, rst_n)
    write(run_folder, "ctrl_fixed", {"time": fixed_time, "v(vctrl)": np.full_like(fixed_time, RAIL),
                                     "i(vmeter)": np.full_like(fixed_time, 1e-6), "v(rst_n)": rst_n,
                                     "v(below)": below, "v(fire_a)": fire_a, "v(fire_b)": fire_b})

    edges, span = [], 2.5 * REARM
    for trial in range(21):
        origin = 300e-9 + trial * span
        edges += [origin, origin + 10e-9, origin + 20e-9, origin + REARM + (trial - 10) * 0.25e-9]
    edges += [300e-9 + 21 * span, 300e-9 + 21 * span + 10e-9]
    sweep_time = np.arange(0, 300e-9 + 21 * span + REARM, STEP)
    below = levels(sweep_time, edges)
    rst_n = levels(sweep_time, [100e-9])
    fire_a, fire_b = controller(sweep_time, below, rst_n, **faults)
    write(run_folder, "ctrl_sweep", {"time": sweep_time, "v(vctrl)": np.full_like(sweep_time, RAIL),
                                     "i(vmeter)": np.full_like(sweep_time, 1e-6), "v(rst_n)": rst_n,
                                     "v(below)": below, "v(fire_a)": fire_a, "v(fire_b)": fire_b})


def test_ctrl_clean_model(run_folder):
    ctrl_waves(run_folder)
    figures = post.ctrl()
    assert figures["first_fire_ns"] == pytest.approx(0, abs=0.1)
    assert figures["tp_ns"] == pytest.approx(PULSE * 1e9, abs=0.1)
    assert figures["tr_ns"] == pytest.approx(REARM * 1e9, abs=0.1)
    assert figures["energy_pj"] == pytest.approx(RAIL * 1e-6 * REARM * 1e12, rel=0.01)
    assert figures["lone_fires"] == 1
    assert figures["reset_stray_fires"] == 0
    assert figures["reset_cut_ns"] == pytest.approx(0, abs=0.1)
    assert figures["alternation_errors"] == 0
    assert figures["lockups"] == 0
    assert figures["sweep_trials"] == 21
    assert figures["sweep_edge"] == 1
    assert figures["sweep_failures"] == 0


def test_ctrl_finds_a_lockup(run_folder):
    ctrl_waves(run_folder, stuck_after=1.5e-6)
    figures = post.ctrl()
    assert figures["lockups"] > 0
    assert figures["sweep_failures"] > 0


def test_ctrl_finds_a_repeated_network(run_folder):
    ctrl_waves(run_folder, repeat_network_at=300e-9 + 6 * 2.5 * REARM)
    assert post.ctrl()["alternation_errors"] >= 1


def test_ctrl_sweep_without_its_trials_fails(run_folder):
    ctrl_waves(run_folder)
    time = np.arange(0, 1e-6, STEP)
    write(run_folder, "ctrl_sweep", {"time": time, "v(vctrl)": np.full_like(time, RAIL),
                                     "i(vmeter)": np.full_like(time, 1e-6), "v(rst_n)": levels(time, [100e-9]),
                                     "v(below)": np.zeros_like(time), "v(fire_a)": np.zeros_like(time),
                                     "v(fire_b)": np.zeros_like(time)})
    with pytest.raises(measure.MeasureError, match="rising edges of below"):
        post.ctrl()


def brownout_wave(back_inside):
    time = np.linspace(0, 140e-6, 14001)
    source = np.interp(time, [0, 3e-6, 13e-6, 63e-6, 73e-6], [3.3, 3.3, 2.0, 2.0, 3.3])
    vout = np.interp(time, [0, 12e-6, 20e-6, 63e-6, 73e-6 + back_inside, 140e-6], [1.65, 1.62, 0.3, 0.29, 1.6, 1.65])
    starts = np.arange(90, 130, 5) * 1e-6
    return {"time": time, "v(vout)": vout, "v(vsrc)": source,
            "v(xdut.fire_a)": square(time, starts[0::2], 20e-9, 1.65),
            "v(xdut.fire_b)": square(time, starts[1::2], 20e-9, 1.65)}


def test_brownout_dip_and_recovery(run_folder):
    write(run_folder, "brownout", brownout_wave(12e-6))
    figures = post.brownout()
    assert figures["dip_min_v"] == pytest.approx(0.29, abs=1e-3)
    assert figures["peak_rail_v"] == pytest.approx(1.65)
    # the rail passes 1.58 V on its way from 0.29 V at 63 us to 1.6 V at 85 us, and the input is back
    # within 1 mV of 3.3 V at 73 us less 1 mV / (1.3 V / 10 us)
    crossing = 63 + (1.58 - 0.29) / (1.6 - 0.29) * 22
    assert figures["recovery_us"] == pytest.approx(crossing - (73 - 0.001 / 0.13), abs=0.02)
    assert figures["fires_after_return"] == 8


def test_brownout_without_a_return_fails(run_folder):
    wave = brownout_wave(12e-6)
    wave["v(vsrc)"] = np.where(wave["time"] > 13e-6, 2.0, wave["v(vsrc)"])
    write(run_folder, "brownout", wave)
    with pytest.raises(measure.MeasureError, match="return"):
        post.brownout()


def test_brownout_from_the_hold(run_folder):
    # the run starts in the dip: the input at 2.0 V until 50 us, back at 3.3 V at 60 us
    time = np.linspace(0, 100e-6, 10001)
    source = np.interp(time, [0, 50e-6, 60e-6], [2.0, 2.0, 3.3])
    vout = np.interp(time, [0, 52e-6, 64e-6, 100e-6], [1.5, 0.31, 1.62, 1.65])
    starts = np.arange(70, 95, 5) * 1e-6
    write(run_folder, "brownout", {"time": time, "v(vout)": vout, "v(vsrc)": source,
                                   "v(xdut.fire_a)": square(time, starts[0::2], 20e-9, 1.65),
                                   "v(xdut.fire_b)": square(time, starts[1::2], 20e-9, 1.65)})
    figures = post.brownout()
    assert figures["dip_min_v"] == pytest.approx(0.31, abs=1e-3)
    assert figures["peak_rail_v"] == pytest.approx(1.65)
    crossing = 52 + (1.58 - 0.31) / (1.62 - 0.31) * 12
    assert figures["recovery_us"] == pytest.approx(crossing - (60 - 0.001 / 0.13), abs=0.02)
    assert figures["fires_after_return"] == 5


def test_brownout_that_falls_twice_fails(run_folder):
    wave = brownout_wave(12e-6)
    wave["v(vsrc)"] = np.where((wave["time"] > 100e-6) & (wave["time"] < 110e-6), 2.0, wave["v(vsrc)"])
    write(run_folder, "brownout", wave)
    with pytest.raises(measure.MeasureError, match="fall once"):
        post.brownout()


def test_regulation_back_to_back_leaves_out_the_crossing_figures(run_folder):
    # below rises once at 0.5 us and stays high: every transfer runs back to back at 0.2 us
    starts = np.arange(1, 21) * 0.2e-6
    wave = regulation_wave(starts, [0.5e-6])
    wave["v(xdut.below)"] = np.where(wave["time"] >= 0.5e-6, 1.65, 0.0)
    write(run_folder, "regulation", wave)
    figures = post.regulation()
    assert "fires_per_crossing" not in figures and "rearm_margin_ns" not in figures
    assert figures["rescue_activations"] == 0
