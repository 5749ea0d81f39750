"""The model's command bench: block runs at the corner give the parameters, one whole-circuit run the reference.

python3 -m maevolt.model_bench, started by signoff with SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR set.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

from . import measure, model, post

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
SUPPLIES = (3.0, 3.3, 3.6)
LOAD = 100e-6
NETWORK_TRANSFERS = 4
FAST_RAMP = 1e5             # V/s, the comparator bench's fall (0.1 mV/ns)
THRESHOLD_RAMP = 5e3        # V/s, the thresholds bench's fall (5 mV/us)
ERRORS = re.compile(r"^\s*(Error|ERROR|Fatal|error:)|simulation\(s\) aborted|Timestep too small|"
                    r"Unable to open input file|^Undefined parameter|no such vector", re.M)


class BenchError(RuntimeError):
    """A block run that failed or printed too little."""


# DECKS

def set_params(text, values):
    """The deck with each named .param line given a new value; a name that is not there fails."""
    for name, value in values.items():
        pattern = re.compile(rf"(?im)^(\.param\s+{re.escape(name)}\s*=\s*)\S+")
        text, count = pattern.subn(lambda match: f"{match.group(1)}{value}", text)
        if count != 1:
            raise BenchError(f"no single '.param {name}=' line to set")
    return text


def compose(deck, header, netlist, params=None, supply=None):
    """A runnable deck: title, the corner's header, the cells, then the bench with absolute includes."""
    lines = Path(deck).read_text().splitlines()
    body = "\n".join(lines[1:])
    body = re.sub(r"(?im)^(\.include\s+)(\S+)", lambda match: match.group(1) + str((Path(deck).parent / match.group(2)).resolve()), body)
    if params:
        body = set_params(body, params)
    if supply:
        header = set_params(header, supply)
    return "\n".join([lines[0], header, f".include {netlist}", body, ""])


def run(name, text, folder):
    """Run one deck in a folder of its own and return its printed figures."""
    where = Path(folder) / name
    where.mkdir(parents=True, exist_ok=True)
    (where / "run.sp").write_text(text)
    with open(where / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=where, stdout=log, stderr=subprocess.STDOUT)
    log = (where / "run.log").read_text(errors="replace")
    found = ERRORS.search(log)
    if done.returncode != 0 or found:
        raise BenchError(f"{name}: ngspice failed ({found.group(0).strip() if found else f'exit {done.returncode}'}); see {where / 'run.log'}")
    return measure.figures_in(log)


def need(figures, names, bench):
    missing = [name for name in names if name not in figures]
    if missing:
        raise BenchError(f"{bench} printed no {', '.join(missing)}")
    return [figures[name] for name in names]


# BLOCK RUNS

def parameters(header, netlist, folder):
    """Every model parameter from block runs at this corner."""
    def block(name, deck, params=None, supply=None):
        return run(name, compose(BENCHES / deck, header, netlist, params, supply), folder)

    v_fire, v_rescue = need(block("thresholds", "thresholds.sp"), ["fire_threshold_v", "rescue_threshold_v"], "thresholds")
    delay_ns, offset_mv = need(block("comparator", "comparator.sp"), ["delay_ns", "offset_mv"], "comparator")
    block("ctrl", "ctrl.sp")
    try:
        timing = post.ctrl(str(Path(folder) / "ctrl"))
    except measure.MeasureError as error:
        raise BenchError(f"ctrl: {error}") from None
    (i_rescue_ma,) = need(block("rescue", "rescue.sp"), ["i_on_1v6_ma"], "rescue")

    network, quiescent, c_rails, t_fire = [], [], [], []
    for v_in in SUPPLIES:
        figures = block(f"network_{v_in:.1f}", "network.sp", {"tp": f"{timing['tp_ns']:.3f}n", "ntr": NETWORK_TRANSFERS},
                        {"vdd": v_in, "vrail": f"{v_fire:.4f}"})
        ratio, c_f, q_out, q_switch, q_drive, t_ctrl = need(
            figures, ["dq_ratio_pct", "cf_pf", "qout", "qswitch", "qin_drive_pc", "t_ctrl_ns"], "network")
        network.append(model.NetworkPoint(v_in, ratio / 100, q_switch / q_out, q_drive * 1e-12))
        t_fire.append(t_ctrl * 1e-9)
        figures = block(f"quiescent_{v_in:.1f}", "model/quiescent.sp", supply={"vdd": v_in})
        i_in, i_rail, c_rail, below = need(figures, ["iq_in_ua", "iq_rail_ua", "c_rail_nf", "below_max"], "quiescent")
        if below > 0.5:
            raise BenchError(f"quiescent at {v_in} V: below rose to {below:.2f} V with the rail held")
        quiescent.append(model.QuiescentPoint(v_in, i_in * 1e-6))
        c_rails.append(c_rail * 1e-9)

    return model.Parameters(
        c_f=c_f * 1e-12, c_rail=sum(c_rails) / len(c_rails), v_fire=v_fire, v_rescue=v_rescue, ramp_fire=THRESHOLD_RAMP,
        comparator_a=model.comparator_a(delay_ns * 1e-9, offset_mv * 1e-3, FAST_RAMP), t_fire=max(t_fire),
        t_p=timing["tp_ns"] * 1e-9, t_r=timing["tr_held_ns"] * 1e-9, e_ctrl=timing["energy_pj"] * 1e-12,
        i_rail=max(i_rail * 1e-6, 0.0), i_rescue=i_rescue_ma * 1e-3, network=tuple(network), quiescent=tuple(quiescent))


def main():
    try:
        header_path, netlist, folder = (os.environ[name] for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
        v_in = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"Error: model bench: {error} is not set as signoff sets it", file=sys.stderr)
        return 2
    header = Path(header_path).read_text()
    try:
        params = parameters(header, netlist, folder)
        (Path(folder) / "model_parameters.json").write_text(params.to_json())
        noise = run("noise", compose(BENCHES / "model/noise.sp", header, netlist), folder)
        (noise_uv,) = need(noise, ["noise_uv_rms"], "noise")
        whole = run("regulation", compose(BENCHES / "regulation.sp", header, netlist, {"iload": "100u"}), folder)
        v_mean, ripple, efficiency, transfer = need(whole, ["vout_mean_v", "ripple_mv", "efficiency_pct", "transfer_us"], "regulation")
        here = model.operate(params, v_in, LOAD)
        low = model.operate(params, 3.0, LOAD)
    except (BenchError, model.ModelError) as error:
        print(f"Error: model bench: {error}", file=sys.stderr)
        return 1

    figures = {
        "mean_error_mv": 1e3 * abs(here["vout_mean_v"] - v_mean),
        "vout_mean_v": here["vout_mean_v"], "transistor_vout_mean_v": v_mean,
        "ripple_mv": here["ripple_mv"], "transistor_ripple_mv": ripple,
        "transfer_us": here["transfer_us"], "transistor_transfer_us": transfer,
        "efficiency_pct": here["efficiency_pct"], "transistor_efficiency_pct": efficiency,
        "efficiency_3v0_pct": low["efficiency_pct"],
        "r_out_ohm": here["r_out_ohm"], "noise_uv_rms": noise_uv,
        "v_fire_static_v": model.static_threshold(params), "c_rail_nf": params.c_rail * 1e9,
        "tp_ns": params.t_p * 1e9, "tr_ns": params.t_r * 1e9, "charge_ratio_pct": 100 * params.network_at(v_in).charge_ratio,
    }
    print("Note: noise_uv_rms is an estimate from .noise of the comparator's front end at its trip point, "
          "output noise from 1 Hz to 1 GHz over the front end's gain at 1 Hz")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
