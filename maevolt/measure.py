"""Waveform measurements that ngspice's .meas cannot make: edge counts, settling and recovery."""

import math
import re
from pathlib import Path

import numpy as np

FIGURE = re.compile(r"\s*(\w+)\s*=\s*([-+0-9.eE]+)(\s.*)?")


class MeasureError(ValueError):
    """A waveform file or a signal that a figure cannot be taken from."""


# RUN LOGS

def figures_in(text):
    """Every "name = number" line of a log, a later line winning."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.fullmatch(line)
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    return found


def read_figures(run):
    """Every "name = number" line of a run folder's run.log and post.log, the latter winning."""
    found = {}
    for name in ("run.log", "post.log"):
        path = Path(run) / name
        if path.exists():
            found.update(figures_in(path.read_text(errors="replace")))
    return found


# WAVEFORM FILES

def read_wrdata(path, wanted):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames, by name."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    if not header or header[0] != "time":
        raise MeasureError(f"{path} has no header line starting with 'time'")
    if not rows:
        raise MeasureError(f"{path} holds no samples")
    try:
        table = np.array(rows, dtype=float)
    except ValueError:
        raise MeasureError(f"{path} holds a line that is not numbers") from None
    if table.ndim != 2 or table.shape[1] != len(header):
        raise MeasureError(f"{path} has {len(header)} names but rows of another width")
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path} holds a value that is not finite")
    if np.any(np.diff(table[:, 0]) < 0):
        raise MeasureError(f"{path} has time running backwards")
    names = [name.lower() for name in header]
    columns = {"time": table[:, 0]}
    for name in wanted:
        if name.lower() not in names:
            raise MeasureError(f"{path} has no column {name}")
        columns[name] = table[:, names.index(name.lower())]
    return columns


# EDGES

def crossings(time, signal, level, rising=True):
    """Times at which the signal crosses the level upwards (or downwards), by linear interpolation."""
    time, signal = np.asarray(time, float), np.asarray(signal, float)
    if time.shape != signal.shape or time.size < 2:
        raise MeasureError("a signal needs at least two samples on its own time axis")
    above = signal > level
    if rising:
        at = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        at = np.nonzero(above[:-1] & ~above[1:])[0]
    share = (level - signal[at]) / (signal[at + 1] - signal[at])
    return time[at] + share * (time[at + 1] - time[at])


def within(times, start, stop):
    times = np.asarray(times, float)
    return times[(times >= start) & (times < stop)]


# REGULATION

def fires_per_crossing(below_rise, fires, start, stop, lead=20e-9):
    """Fires that follow each rising edge of `below` before the next one, for crossings inside the window.

    Returns (worst, counts). A crossing is counted only when its next rising edge also lies in the window,
    so that every count covers a whole crossing. Each crossing opens `lead` seconds before its edge,
    because the controller's gate trips below the level at which the edge is taken.
    """
    edges = within(below_rise, start, stop)
    if edges.size < 2:
        raise MeasureError("fewer than two fire-comparator crossings in the window")
    fires = np.sort(np.asarray(fires, float))
    counts = [int(np.count_nonzero((fires >= first - lead) & (fires < second - lead)))
              for first, second in zip(edges[:-1], edges[1:])]
    return max(counts), counts


def rearm_margins(toggles, rearms, releases):
    """For each toggle of the fire latch: re-arm time, release time and their difference.

    toggles and rearms are the edges of the controller's phase and done latches, both directions merged;
    releases are the falling edges of `below`. A toggle whose release comes after the next toggle is
    left out, since the comparator then never released between fires (back-to-back transfers).
    """
    toggles, rearms, releases = (np.sort(np.asarray(edges, float)) for edges in (toggles, rearms, releases))
    found = []
    for at, toggle in enumerate(toggles):
        later = rearms[rearms > toggle]
        freed = releases[releases > toggle]
        if later.size == 0 or freed.size == 0:
            continue
        if at + 1 < toggles.size and freed[0] > toggles[at + 1]:
            continue
        found.append((later[0] - toggle, freed[0] - toggle))
    if not found:
        raise MeasureError("no fire was followed by both a re-arm and a release")
    return [(rearm, release, rearm - release) for rearm, release in found]


def count_in(edges, start, stop):
    return int(within(edges, start, stop).size)


# TRANSIENTS

def recovery_after(time, signal, step_time, level, stop=math.inf):
    """Time from the step until the signal is last back above the level before `stop`; 0 if it never falls below."""
    time, signal = np.asarray(time, float), np.asarray(signal, float)
    after = (time >= step_time) & (time <= stop)
    if not np.any(after):
        raise MeasureError("the run ends before the step")
    if signal[after][-1] < level:
        raise MeasureError("the signal is still below the level at the end of the window")
    if np.all(signal[after] >= level):
        return 0.0
    back = within(crossings(time, signal, level, rising=True), step_time, stop)
    return float(back[-1] - step_time)


def settle_time(time, signal, low, high, start=0.0):
    """Time from start until the signal stays inside [low, high] to the end of the run."""
    time, signal = np.asarray(time, float), np.asarray(signal, float)
    inside = (signal >= low) & (signal <= high)
    if not inside[-1]:
        raise MeasureError("the signal is outside the band at the end of the run")
    outside = np.nonzero(~inside)[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    level = low if signal[last] < low else high
    share = (level - signal[last]) / (signal[last + 1] - signal[last])
    return float(time[last] + share * (time[last + 1] - time[last]) - start)


def mean_between(time, signal, start, stop):
    """Time average of the signal over [start, stop], by the trapezoid rule on the simulator's own points."""
    time, signal = np.asarray(time, float), np.asarray(signal, float)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"the window {start:g} to {stop:g} s is not inside the run")
    inner = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inner], [stop]))
    values = np.interp(points, time, signal)
    return float(np.trapezoid(values, points) / (stop - start))
