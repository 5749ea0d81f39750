import math
from pathlib import Path

import numpy as np
import pytest

from maevolt import measure

CASES = Path(__file__).parent / "cases"


# WAVEFORM FILES

def test_reads_named_columns():
    wave = measure.read_wrdata(CASES / "wrdata_good.dat", ["v(b)", "v(a)"])
    assert list(wave["time"]) == [0, 1e-6, 2e-6]
    assert list(wave["v(b)"]) == [1, 1, 3]
    assert list(wave["v(a)"]) == [0, 1, 0]


@pytest.mark.parametrize("name", ["wrdata_garbled.dat", "wrdata_short_row.dat", "wrdata_no_header.dat", "absent.dat"])
def test_bad_files_fail(name):
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(CASES / name, ["v(a)"])


def test_missing_column_fails():
    with pytest.raises(measure.MeasureError, match="no column"):
        measure.read_wrdata(CASES / "wrdata_good.dat", ["v(c)"])


# EDGES

def test_crossings_interpolate_and_keep_direction():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    signal = np.array([0.0, 2.0, 2.0, 0.0, 2.0])
    assert np.allclose(measure.crossings(time, signal, 0.5), [0.25, 3.25])
    assert np.allclose(measure.crossings(time, signal, 0.5, rising=False), [2.75])


def test_crossings_need_samples():
    with pytest.raises(measure.MeasureError):
        measure.crossings([0.0], [1.0], 0.5)


# REGULATION

def test_one_fire_per_crossing():
    below = [1.0, 2.0, 3.0, 4.0]
    fires = [1.1, 2.1, 3.1]
    worst, counts = measure.fires_per_crossing(below, fires, 0.5, 5.0)
    assert worst == 1 and counts == [1, 1, 1]


@pytest.mark.parametrize("fires, expected", [([1.1, 1.5, 2.1], [2, 1]), ([1.1, 2.1, 2.5], [1, 2])])
def test_worst_crossing_in_either_order(fires, expected):
    worst, counts = measure.fires_per_crossing([1.0, 2.0, 3.0], fires, 0.0, 4.0)
    assert counts == expected and worst == 2


def test_crossings_outside_window_are_not_counted():
    worst, counts = measure.fires_per_crossing([1.0, 2.0, 3.0, 4.0], [1.1, 1.2, 1.3, 2.1, 3.1], 1.5, 4.5)
    assert counts == [1, 1] and worst == 1


def test_fire_just_ahead_of_its_edge_belongs_to_that_crossing():
    worst, counts = measure.fires_per_crossing([1.0e-6, 2.0e-6, 3.0e-6], [0.995e-6, 1.995e-6], 0.0, 4e-6)
    assert counts == [1, 1] and worst == 1


def test_too_few_crossings_fail():
    with pytest.raises(measure.MeasureError):
        measure.fires_per_crossing([1.0], [1.1], 0.0, 2.0)


# TRANSIENTS

def test_recovery_time_of_a_dip():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    vout = np.array([1.60, 1.60, 1.54, 1.62, 1.62])
    # back over 1.58 at 2.5 (interpolated), step at 1.0
    assert measure.recovery_after(time, vout, 1.0, 1.58) == pytest.approx(1.5)


def test_no_dip_means_no_recovery_time():
    assert measure.recovery_after([0.0, 1.0, 2.0], [1.6, 1.6, 1.6], 0.5, 1.58) == 0.0


def test_rail_still_low_fails():
    with pytest.raises(measure.MeasureError):
        measure.recovery_after([0.0, 1.0, 2.0], [1.6, 1.5, 1.5], 0.5, 1.58)


def test_settle_time_from_below_and_from_overshoot():
    time = np.array([0.0, 10.0, 20.0, 30.0, 40.0])
    rising = np.array([0.0, 1.0, 1.57, 1.59, 1.60])
    assert measure.settle_time(time, rising, 1.58, 1.75) == pytest.approx(25.0)
    overshoot = np.array([0.0, 1.70, 1.80, 1.70, 1.70])
    assert measure.settle_time(time, overshoot, 1.58, 1.75) == pytest.approx(25.0)


def test_settle_fails_when_never_inside():
    with pytest.raises(measure.MeasureError):
        measure.settle_time([0.0, 1.0], [0.0, 1.0], 1.58, 1.75)


def test_mean_is_a_time_average():
    time = np.array([0.0, 1.0, 4.0])
    signal = np.array([0.0, 2.0, 2.0])
    # a sample mean would give 4/3; the time average over [0, 4] is (1 + 6) / 4
    assert measure.mean_between(time, signal, 0.0, 4.0) == pytest.approx(1.75)
    assert measure.mean_between(time, signal, 0.0, 1.0) == pytest.approx(1.0)
    assert measure.mean_between(time, signal, 0.5, 1.5) == pytest.approx(1.75)


def test_mean_outside_run_fails():
    with pytest.raises(measure.MeasureError):
        measure.mean_between([0.0, 1.0], [1.0, 1.0], 0.5, 2.0)


def test_rearm_margin_per_fire():
    margins = measure.rearm_margins([0.0, 100.0], [60.0, 160.0], [30.0, 140.0])
    assert margins == [(60.0, 30.0, 30.0), (60.0, 40.0, 20.0)]


def test_back_to_back_fires_have_no_release_margin():
    # the first release only comes after the second toggle, so only the second fire is judged
    margins = measure.rearm_margins([0.0, 60.0], [60.0, 120.0], [90.0])
    assert margins == [(60.0, 30.0, 30.0)]


def test_rearm_margin_needs_edges():
    with pytest.raises(measure.MeasureError):
        measure.rearm_margins([0.0], [], [10.0])


# RUN LOGS

def test_figures_come_from_both_logs_and_post_wins(tmp_path):
    (tmp_path / "run.log").write_text("ngspice-45\nvout_mean_v = 1.657 from= 1e-6 to= 5e-6\nenergy_pj = 2.0\n")
    (tmp_path / "post.log").write_text("energy_pj = 3.41\ngarbled = -\nnot a figure\n")
    assert measure.read_figures(tmp_path) == {"vout_mean_v": 1.657, "energy_pj": 3.41}


def test_a_folder_without_logs_gives_no_figures(tmp_path):
    assert measure.read_figures(tmp_path) == {}
