"""Figures of the whole-circuit benches that need edge counts: python3 -m maevolt.post BENCH."""

import math
import os
import sys

import numpy as np

from . import measure

LOGIC_LEVEL = 0.8  # half of the rail, for the controller's outputs and `below`
WARMUP_TRANSFERS = 4
MEASURED_TRANSFERS = 8  # each network four times


def waveforms(bench, names):
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise measure.MeasureError("SIGNOFF_DIR is not set")
    return measure.read_wrdata(os.path.join(folder, f"{bench}.dat"), names)


def supply():
    try:
        return float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        raise measure.MeasureError("SIGNOFF_VDD is not set to a number") from None


def fire_edges(wave):
    fire_a = measure.crossings(wave["time"], wave["v(xdut.fire_a)"], LOGIC_LEVEL)
    fire_b = measure.crossings(wave["time"], wave["v(xdut.fire_b)"], LOGIC_LEVEL)
    return fire_a, sorted([*fire_a, *fire_b])


def both_edges(time, signal):
    return sorted([*measure.crossings(time, signal, LOGIC_LEVEL), *measure.crossings(time, signal, LOGIC_LEVEL, rising=False)])


def transfer_window(fire_a, first, count):
    """From the fire of network A that starts transfer `first` (1-based, odd) over `count` whole transfers."""
    start, stop = (first - 1) // 2, (first - 1 + count) // 2
    if len(fire_a) <= stop:
        raise measure.MeasureError(f"only {len(fire_a)} fires of network A, so transfer {first + count} never came")
    return fire_a[start], fire_a[stop]


# BENCHES

def regulation(bench="regulation"):
    names = ["v(xdut.below)", "v(xdut.fire_a)", "v(xdut.fire_b)", "v(xdut.rescue_on_n)",
             "v(xdut.xctrl.phase)", "v(xdut.xctrl.tap_r)"]
    wave = waveforms(bench, names)
    fire_a, fires = fire_edges(wave)
    start, stop = transfer_window(fire_a, WARMUP_TRANSFERS + 1, MEASURED_TRANSFERS)
    below = measure.crossings(wave["time"], wave["v(xdut.below)"], LOGIC_LEVEL)
    worst, counts = measure.fires_per_crossing(below, fires, start, stop)
    rescue = measure.crossings(wave["time"], wave["v(xdut.rescue_on_n)"], supply() / 2, rising=False)
    toggles = measure.within(both_edges(wave["time"], wave["v(xdut.xctrl.phase)"]), start, stop)
    rearms = both_edges(wave["time"], wave["v(xdut.xctrl.tap_r)"])
    releases = measure.crossings(wave["time"], wave["v(xdut.below)"], LOGIC_LEVEL, rising=False)
    margins = measure.rearm_margins(toggles, rearms, releases)
    worst_margin = min(margins, key=lambda item: item[2])
    return {"fires_per_crossing": worst, "crossings": len(counts),
            "rescue_activations": measure.count_in(rescue, start, stop),
            "rearm_ns": worst_margin[0] * 1e9, "release_ns": worst_margin[1] * 1e9,
            "rearm_margin_ns": worst_margin[2] * 1e9}


def loadstep():
    wave = waveforms("loadstep", ["v(vout)", "i(vsense)", "v(xdut.fire_a)", "v(xdut.fire_b)", "v(xdut.rescue_on_n)"])
    time, vout, current = wave["time"], wave["v(vout)"], wave["i(vsense)"]
    middle = (current.min() + current.max()) / 2
    ups = measure.crossings(time, current, middle)
    downs = measure.crossings(time, current, middle, rising=False)
    if ups.size < 2:
        raise measure.MeasureError(f"the load steps up {ups.size} times, not several")
    ends = [min([*downs[downs > up], time[-1]]) for up in ups]
    recovery = max(measure.recovery_after(time, vout, up, 1.58, end) for up, end in zip(ups, ends))
    _, fires = fire_edges(wave)
    fires = np.asarray(fires)
    served = fires[fires > ups[0]]
    if served.size < 2:
        raise measure.MeasureError("fewer than two transfers after the first load step")
    rescue = measure.crossings(time, wave["v(xdut.rescue_on_n)"], supply() / 2, rising=False)
    return {"recovery_us": recovery * 1e6, "steps": ups.size,
            "steps_mean_v": measure.mean_between(time, vout, served[0], served[-1]),
            "rescue_after_step": measure.count_in(rescue, ups[0], math.inf)}


def linestep():
    wave = waveforms("linestep", ["v(vout)", "v(vsrc)", "v(xdut.fire_a)", "v(xdut.fire_b)"])
    time, vout = wave["time"], wave["v(vout)"]
    falls = measure.crossings(time, wave["v(vsrc)"], 3.3, rising=False)
    if falls.size != 1:
        raise measure.MeasureError(f"the input crosses 3.3 V downwards {falls.size} times, not once")
    fire_a, _ = fire_edges(wave)
    before = fire_a[fire_a < falls[0]]
    after = fire_a[fire_a > falls[0]]
    half = MEASURED_TRANSFERS // 2  # fires of network A bounding 8 transfers a side
    if before.size < half + 1 or after.size < half + 1:
        raise measure.MeasureError("too few whole transfers on one side of the input step")
    mean_before = measure.mean_between(time, vout, before[-half - 1], before[-1])
    mean_after = measure.mean_between(time, vout, after[-half - 1], after[-1])
    return {"mean_before_v": mean_before, "mean_after_v": mean_after,
            "mean_shift_mv": abs(mean_after - mean_before) * 1e3}


def startup():
    wave = waveforms("startup", ["v(vout)", "v(xdut.fire_a)", "v(xdut.fire_b)"])
    settle = measure.settle_time(wave["time"], wave["v(vout)"], 1.58, 1.75)
    _, fires = fire_edges(wave)
    return {"settle_us": settle * 1e6, "peak_rail_v": float(wave["v(vout)"].max()),
            "fires_after_settle": measure.count_in(fires, settle, wave["time"][-1])}


def quiescent():
    return regulation("quiescent")


BENCHES = {"regulation": regulation, "quiescent": quiescent, "loadstep": loadstep, "linestep": linestep, "startup": startup}


def main(argv):
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m maevolt.post {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        figures = BENCHES[argv[0]]()
    except measure.MeasureError as error:
        print(f"Error: {argv[0]} post-processing: {error}")
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
