"""Figures of the whole-circuit benches that need edge counts: python3 -m maevolt.post BENCH."""

import math
import os
import sys

import numpy as np

from . import measure

LOGIC_LEVEL = 0.8  # half of the rail, for the controller's outputs and `below`
WARMUP_TRANSFERS = 2
MEASURED_TRANSFERS = 2  # one of each network
LINESTEP_TRANSFERS = 2  # a side of the input step
WINDOW_TWO_THIRDS = (1.58, 1.75)  # the rail's window in each mode, V
WINDOW_THIRD = (0.85, 0.95)


def waveforms(bench, names, folder=None):
    folder = folder or os.environ.get("SIGNOFF_DIR")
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

def regulation(bench="regulation", measured=MEASURED_TRANSFERS):
    names = ["v(xdut.below)", "v(xdut.fire_a)", "v(xdut.fire_b)", "v(xdut.rescue_on_n)",
             "v(xdut.xctrl.phase)", "v(xdut.xctrl.done)"]
    wave = waveforms(bench, names)
    fire_a, fires = fire_edges(wave)
    start, stop = transfer_window(fire_a, WARMUP_TRANSFERS + 1, measured)
    below = measure.crossings(wave["time"], wave["v(xdut.below)"], LOGIC_LEVEL)
    rescue = measure.crossings(wave["time"], wave["v(xdut.rescue_on_n)"], supply() / 2, rising=False)
    figures = {"rescue_activations": measure.count_in(rescue, start, stop)}

    # CROSSINGS AND RE-ARM
    # At heavy load the transfers run back to back and the window may hold no whole crossing or no
    # release between fires. These figures are then left out, and a row that needs them gets no value.
    if measure.within(below, start, stop).size >= 2:
        worst, counts = measure.fires_per_crossing(below, fires, start, stop)
        figures.update({"fires_per_crossing": worst, "crossings": len(counts)})
    toggles = measure.within(both_edges(wave["time"], wave["v(xdut.xctrl.phase)"]), start, stop)
    rearms = both_edges(wave["time"], wave["v(xdut.xctrl.done)"])
    releases = measure.crossings(wave["time"], wave["v(xdut.below)"], LOGIC_LEVEL, rising=False)
    try:
        margins = measure.rearm_margins(toggles, rearms, releases)
    except measure.MeasureError:
        return figures
    worst_margin = min(margins, key=lambda item: item[2])
    figures.update({"rearm_ns": worst_margin[0] * 1e9, "release_ns": worst_margin[1] * 1e9,
                    "rearm_margin_ns": worst_margin[2] * 1e9})
    return figures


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
    half = LINESTEP_TRANSFERS // 2  # fires of network A bounding the transfers of each side
    if before.size < half + 1 or after.size < half + 1:
        raise measure.MeasureError("too few whole transfers on one side of the input step")
    mean_before = measure.mean_between(time, vout, before[-half - 1], before[-1])
    mean_after = measure.mean_between(time, vout, after[-half - 1], after[-1])
    return {"mean_before_v": mean_before, "mean_after_v": mean_after,
            "mean_shift_mv": abs(mean_after - mean_before) * 1e3}


def window():
    """The rail's window of the mode that the run's strap selects (parameter third, 0 when not given)."""
    third = os.environ.get("SIGNOFF_THIRD", "0")
    try:
        third = float(third)
    except ValueError:
        raise measure.MeasureError(f"the parameter third reads {third!r}, not a number") from None
    if third not in (0.0, 1.0):
        raise measure.MeasureError(f"the parameter third is {third:g}, neither 0 nor 1")
    return WINDOW_THIRD if third else WINDOW_TWO_THIRDS


def startup():
    wave = waveforms("startup", ["v(vout)", "v(xdut.fire_a)", "v(xdut.fire_b)"])
    settle = measure.settle_time(wave["time"], wave["v(vout)"], *window())
    _, fires = fire_edges(wave)
    return {"settle_us": settle * 1e6, "peak_rail_v": float(wave["v(vout)"].max()),
            "fires_after_settle": measure.count_in(fires, settle, wave["time"][-1])}


def brownout():
    """The input's return from a brown-out: the rail in the dip, after the return, and the transfers after it.

    The run may start inside the dip (the input below its nominal value from the first sample) or before it.
    """
    wave = waveforms("brownout", ["v(vout)", "v(vsrc)", "v(xdut.fire_a)", "v(xdut.fire_b)"])
    time, vout, source = wave["time"], wave["v(vout)"], wave["v(vsrc)"]
    nominal = supply()
    level = (nominal + float(source.min())) / 2
    falls = measure.crossings(time, source, level, rising=False)
    rises = measure.crossings(time, source, level)
    starts_low = source[0] < level
    if rises.size != 1 or falls.size != (0 if starts_low else 1) or (falls.size and rises[0] < falls[0]):
        raise measure.MeasureError("the input does not fall once and then return once")
    returned = time[np.nonzero((time > rises[0]) & (source >= nominal - 1e-3))[0]]
    if returned.size == 0:
        raise measure.MeasureError("the input never gets back to its nominal value")
    back = float(returned[0])
    _, fires = fire_edges(wave)
    dip = (time >= (falls[0] if falls.size else time[0])) & (time <= rises[0])
    return {"peak_rail_v": float(vout.max()), "dip_min_v": float(vout[dip].min()),
            "recovery_us": max(measure.settle_time(time, vout, *window(), start=back), 0.0) * 1e6,
            "fires_after_return": measure.count_in(fires, back, time[-1])}


def modechange():
    """A change from the 2/3 to the 1/3 mode: flying-capacitor nodes, the rail, and the new window."""
    nodes = [f"v(xdut.xnet{network}.{node})" for network in "ab" for node in ("t1", "b1", "t2", "b2")]
    wave = waveforms("modechange", ["v(vout)", "v(vin)", "v(third)", "v(xdut.fire_a)", "v(xdut.fire_b)", *nodes])
    time, vout, vin = wave["time"], wave["v(vout)"], wave["v(vin)"]
    edges = measure.crossings(time, wave["v(third)"], supply() / 2)
    if edges.size != 1:
        raise measure.MeasureError(f"the strap rises {edges.size} times, not once")
    change = float(edges[0])
    lowest = min(float(wave[name].min()) for name in nodes)
    highest = max(float((wave[name] - vin).max()) for name in nodes)
    _, fires = fire_edges(wave)
    settle = measure.settle_time(time, vout, *WINDOW_THIRD)
    return {"node_min_v": lowest, "node_above_vin_v": highest, "peak_rail_v": float(vout.max()),
            "window_us": (settle - change) * 1e6, "fires_in_window": measure.count_in(fires, settle, time[-1])}


def quiescent():
    return regulation("quiescent")


# CONTROLLER BENCH

CTRL_NAMES = ["v(vctrl)", "i(vmeter)", "v(rst_n)", "v(below)", "v(fire_a)", "v(fire_b)"]


def fire_pulses(wave, level):
    """Every fire pulse of either network as (rise, fall, network), sorted by rise; fall is None at the end."""
    found = []
    for network in "ab":
        signal = wave[f"v(fire_{network})"]
        falls = measure.crossings(wave["time"], signal, level, rising=False)
        for rise in measure.crossings(wave["time"], signal, level):
            later = falls[falls > rise]
            found.append((float(rise), float(later[0]) if later.size else None, network))
    return sorted(found)


def fires_in(pulses, start, stop):
    return [pulse for pulse in pulses if start <= pulse[0] < stop]


def alternation_errors(pulses, resets):
    """Fires on the same network as the fire before, where the first fire after each reset must be A."""
    errors, expected = 0, "a"
    resets = sorted(resets)
    for rise, _, network in pulses:
        while resets and resets[0] <= rise:
            resets.pop(0)
            expected = "a"
        if network != expected:
            errors += 1
        expected = "b" if network == "a" else "a"
    return errors


def ctrl(folder=None):
    fixed = waveforms("ctrl_fixed", CTRL_NAMES, folder)
    sweep = waveforms("ctrl_sweep", CTRL_NAMES, folder)
    level = float(fixed["v(vctrl)"].mean()) / 2
    edges = {}
    for name in ("rst_n", "below"):
        edges[name] = (measure.crossings(fixed["time"], fixed[f"v({name})"], level),
                       measure.crossings(fixed["time"], fixed[f"v({name})"], level, rising=False))
    (rst_rise, rst_fall), (below_rise, below_fall) = edges["rst_n"], edges["below"]
    if (rst_rise.size, rst_fall.size, below_rise.size, below_fall.size) != (2, 1, 4, 5):
        raise measure.MeasureError("the fixed run's stimulus does not have the edges of the deck")
    pulses = fire_pulses(fixed, level)

    # HELD THROUGH THE RESET RELEASE
    held = fires_in(pulses, rst_rise[0], below_fall[0])
    if len(held) < 4:
        raise measure.MeasureError(f"only {len(held)} fires with below held after the reset release")
    intervals = [second[0] - first[0] for first, second in zip(held[:-1], held[1:])]
    back_to_back = sum(intervals) / len(intervals)
    jitter = max(abs(interval - back_to_back) for interval in intervals) / back_to_back

    # ENERGY OVER WHOLE TRANSFERS
    time = fixed["time"]
    inside = (time >= held[1][0]) & (time <= held[-1][0])
    power = fixed["v(vctrl)"][inside] * fixed["i(vmeter)"][inside]
    energy = float(np.trapezoid(power, time[inside])) / (len(held) - 2)

    # LONE PULSE AND RE-ARM FROM REST
    lone = fires_in(pulses, below_rise[0], below_rise[1])
    rested = fires_in(pulses, below_rise[1], below_fall[2] + back_to_back)
    if len(rested) < 2:
        raise measure.MeasureError("below held from rest fired fewer than twice")
    rearm = rested[1][0] - rested[0][0]

    # RESET IN MID-PULSE
    cut = fires_in(pulses, below_rise[2], rst_fall[0])
    if len(cut) != 1 or cut[0][1] is None:
        raise measure.MeasureError(f"{len(cut)} fires before the reset in mid-pulse, not one that ended")
    stray = fires_in(pulses, rst_fall[0], below_rise[3])
    after = fires_in(pulses, below_rise[3], below_rise[3] + rearm)
    lockups = int(len(lone) == 0 or lone[0][0] > below_rise[0] + rearm) + int(len(after) == 0)
    errors = alternation_errors(pulses, rst_rise)

    # SWEEP ACROSS THE RE-ARM EDGE
    # Two rising edges of below a trial and one closing pulse. Every opening pulse must fire at once from
    # rest, and the release near the re-arm edge may fire once, exactly one re-arm time after it.
    swept = fire_pulses(sweep, level)
    rises = measure.crossings(sweep["time"], sweep["v(below)"], level)
    if rises.size < 3 or rises.size % 2 == 0:
        raise measure.MeasureError(f"the sweep has {rises.size} rising edges of below, not two a trial and one more")
    trials = rises.size // 2
    failures = runts = 0
    for trial in range(trials + 1):
        start = rises[2 * trial]
        again = rises[2 * trial + 1] if trial < trials else sweep["time"][-1]
        stop = rises[2 * trial + 2] if trial < trials else sweep["time"][-1]
        opening = fires_in(swept, start, again)
        middle = fires_in(swept, again, stop)
        if not opening or opening[0][0] > start + rearm:
            lockups += 1
        ok = len(opening) == 1 and len(middle) <= 1
        if ok and middle:
            runts += 1
            ok = abs(middle[0][0] - opening[0][0] - rearm) < 0.05 * rearm
        failures += int(not ok)
    errors += alternation_errors(swept, [sweep["time"][0]])

    # PULSE WIDTHS
    # T_p is the lone pulse's, from rest. Back-to-back pulses run a little longer, since the ring then goes
    # on from its last lap.
    if len(lone) != 1 or lone[0][1] is None:
        raise measure.MeasureError(f"the lone pulse of below fired {len(lone)} times, so T_p has no pulse to come from")
    pulse = lone[0][1] - lone[0][0]
    widths = [fall - rise for rise, fall, _ in pulses + swept if fall is not None and (rise, fall) != cut[0][:2]]

    return {"first_fire_ns": (held[0][0] - rst_rise[0]) * 1e9, "tp_ns": pulse * 1e9, "tr_ns": rearm * 1e9,
            "tr_held_ns": back_to_back * 1e9, "held_jitter_pct": jitter * 100,
            "pulse_min_pct": min(widths) / pulse * 100, "pulse_max_pct": max(widths) / pulse * 100,
            "energy_pj": energy * 1e12, "lone_fires": len(lone),
            "reset_cut_ns": (cut[0][1] - rst_fall[0]) * 1e9, "reset_stray_fires": len(stray),
            "alternation_errors": errors, "lockups": lockups, "sweep_trials": trials,
            "sweep_runt_fires": runts, "sweep_edge": int(0 < runts < trials), "sweep_failures": failures}


BENCHES = {"regulation": regulation, "quiescent": quiescent, "ctrl": ctrl, "loadstep": loadstep, "linestep": linestep,
           "startup": startup, "brownout": brownout, "modechange": modechange}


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
