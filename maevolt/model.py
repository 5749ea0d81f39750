"""Behavioural model of Maevolt: charge sharing of the 2/3 networks, the comparator's delay, the controller's
times and the rescue path, giving the rail's mean and ripple, the transfer rate and the efficiency."""

import dataclasses
import json
import math

RATIO = 2 / 3
SLOW_RAMP = 1e3  # V/s, the comparator bench's threshold sweep (1 mV/us)


class ModelError(ValueError):
    """Parameters that the model cannot be evaluated with."""


@dataclasses.dataclass(frozen=True)
class NetworkPoint:
    """One network run at a supply: charge per transfer against the slow limit, and what it draws."""

    v_in: float
    charge_ratio: float     # charge per transfer over 3 C_f (V_IN - 1.5 V_OUT)
    switch_ratio: float     # input charge through the switches over output charge, 2/3 when ideal
    drive_charge: float     # C a transfer for level shifter, phase order and drivers


@dataclasses.dataclass(frozen=True)
class QuiescentPoint:
    v_in: float
    i_in: float             # A from VIN, every block at rest


@dataclasses.dataclass(frozen=True)
class Parameters:
    c_f: float              # F, one flying capacitor
    c_rail: float           # F, the rail's reservoir
    v_fire: float           # V, rail at which `below` rises on a slow fall
    v_rescue: float         # V, rail at which the rescue switch turns on
    ramp_fire: float        # V/s, the rail's slope in the run that gave v_fire
    comparator_a: float     # sqrt(V s), the comparator's undershoot is a sqrt(slope)
    t_fire: float           # s, fire edge to the network's transfer switches
    t_p: float              # s, transfer pulse
    t_r: float              # s, re-arm time, back to back
    e_ctrl: float           # J a transfer, the controller from the rail
    i_rail: float           # A from the rail, every block at rest
    i_rescue: float         # A, rescue switch limit
    network: tuple          # NetworkPoint, by rising v_in
    quiescent: tuple        # QuiescentPoint, by rising v_in

    def __post_init__(self):
        for field in dataclasses.fields(self):
            value = getattr(self, field.name)
            if field.name in ("network", "quiescent"):
                if len(value) < 1:
                    raise ModelError(f"{field.name} has no points")
                for point in value:
                    for name, number in dataclasses.asdict(point).items():
                        if not isinstance(number, (int, float)) or isinstance(number, bool) or not math.isfinite(number):
                            raise ModelError(f"{field.name} point {name} is not a finite number: {number!r}")
                continue
            if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
                raise ModelError(f"parameter {field.name} is not a finite number: {value!r}")
            if value < 0 or (value == 0 and field.name not in ("comparator_a", "t_fire", "e_ctrl", "i_rail")):
                raise ModelError(f"parameter {field.name} must be positive: {value!r}")
        if self.v_rescue >= self.v_fire:
            raise ModelError(f"the rescue threshold {self.v_rescue} V is not below the fire threshold {self.v_fire} V")

    def network_at(self, v_in):
        points = sorted(self.network, key=lambda point: point.v_in)
        return NetworkPoint(v_in, *(interpolate(v_in, [p.v_in for p in points], [getattr(p, name) for p in points])
                                    for name in ("charge_ratio", "switch_ratio", "drive_charge")))

    def i_in_at(self, v_in):
        points = sorted(self.quiescent, key=lambda point: point.v_in)
        return interpolate(v_in, [p.v_in for p in points], [p.i_in for p in points])

    def to_json(self):
        return json.dumps(dataclasses.asdict(self), indent=1)

    @classmethod
    def from_json(cls, text):
        try:
            data = json.loads(text)
            data["network"] = tuple(NetworkPoint(**point) for point in data["network"])
            data["quiescent"] = tuple(QuiescentPoint(**point) for point in data["quiescent"])
            return cls(**data)
        except (KeyError, TypeError, json.JSONDecodeError) as error:
            raise ModelError(f"garbled model parameters: {error}") from None


def interpolate(x, xs, ys):
    """Straight line through the points, extended past the ends."""
    if len(xs) == 1:
        return ys[0]
    pairs = list(zip(xs, ys))
    for (x0, y0), (x1, y1) in zip(pairs, pairs[1:]):
        if x <= x1 or (x1, y1) == pairs[-1]:
            if x1 == x0:
                raise ModelError(f"two points at {x0}")
            return y0 + (y1 - y0) * (x - x0) / (x1 - x0)


# NETWORK

def charge_per_transfer(c_f, v_in, v_out, charge_ratio=1.0):
    """Rest in series across the rail (C_f at V_OUT/2 each), fire in parallel from VIN to VOUT."""
    return charge_ratio * 3 * c_f * (v_in - 1.5 * v_out)


def r_ssl(c_f, rate):
    """Slow-limit output resistance of the 2/3 series-parallel network: sum of (a_c)^2 / (C f), a_c = 1/3."""
    return 2 / (9 * c_f * rate)


def r_fsl(tau, c_f, duty):
    """Fast-limit output resistance, where a pulse moves only T_p / tau of the slow-limit charge."""
    return tau / (4.5 * c_f * duty)


def settling_tau(t_p, charge_ratio):
    """Time constant of the transfer loop from the share of the slow-limit charge moved in T_p."""
    if charge_ratio >= 1:
        return 0.0
    return -t_p / math.log(1 - charge_ratio)


def r_out(c_f, rate, t_p, tau):
    """Output resistance between the limits: the slow limit over the settled share of the pulse."""
    settled = 1.0 if tau == 0 else 1 - math.exp(-t_p / tau)
    return r_ssl(c_f, rate) / settled


# COMPARATOR

def undershoot(params, slope):
    """How far the rail is below the static threshold when the transfer starts, falling at slope."""
    return params.comparator_a * math.sqrt(slope) + slope * params.t_fire


def comparator_a(delay, offset, fast, slow=SLOW_RAMP):
    """Undershoot coefficient from a threshold found on a slow ramp and a delay on a fast one.

    The delay runs from the nominal threshold's crossing and the offset is the slow trip less that nominal,
    so a (sqrt(fast) - sqrt(slow)) = delay fast + offset.
    """
    if fast <= slow:
        raise ModelError(f"the fast ramp ({fast} V/s) must be faster than the slow one ({slow} V/s)")
    return (delay * fast + offset) / (math.sqrt(fast) - math.sqrt(slow))


def static_threshold(params):
    return params.v_fire + params.comparator_a * math.sqrt(params.ramp_fire)


# OPERATING POINT

def operate(params, v_in, i_load):
    """Steady state at a constant load: rail mean and ripple, transfer rate, rescue current and efficiency."""
    if v_in <= 0 or i_load < 0:
        raise ModelError(f"no operating point at v_in={v_in} V, i_load={i_load} A")
    network = params.network_at(v_in)
    c_total = params.c_rail + params.c_f   # both resting networks' series stacks, C_f / 2 each
    v_static = static_threshold(params)
    q_ctrl = params.e_ctrl / v_static

    # HYSTERETIC
    # The rail falls through the threshold, the transfer starts one delay later and lifts the rail by q / C.
    v_low, rate, q = v_static, 0.0, 0.0
    for _ in range(50):
        q = charge_per_transfer(params.c_f, v_in, v_low, network.charge_ratio)
        if q <= q_ctrl:
            break
        rate = (i_load + params.i_rail) / (q - q_ctrl)
        slope = q * rate / c_total
        v_low = v_static - undershoot(params, slope)
    mode, i_rescue = "hysteretic", 0.0

    # BACK TO BACK
    # Past one transfer a re-arm time the rail sags until the charge of a transfer carries the load.
    if q <= q_ctrl or rate * params.t_r > 1:
        mode, rate = "back-to-back", 1 / params.t_r
        i_total = i_load + params.i_rail + q_ctrl * rate
        v_low = RATIO * v_in - i_total * params.t_r / (4.5 * network.charge_ratio * params.c_f)
        q = charge_per_transfer(params.c_f, v_in, v_low, network.charge_ratio)
        if v_low < params.v_rescue:
            mode, v_low = "rescue", params.v_rescue
            q = max(charge_per_transfer(params.c_f, v_in, v_low, network.charge_ratio), 0.0)
            i_rescue = i_total - q * rate
            if i_rescue > params.i_rescue:
                raise ModelError(f"{i_load * 1e6:.1f} uA at {v_in} V is more than the transfers and the rescue switch carry")
        slope = q * rate / c_total

    mean = v_low + q / (2 * c_total) - slope * params.t_p / 2
    p_in = v_in * (rate * (network.switch_ratio * q + network.drive_charge) + params.i_in_at(v_in) + i_rescue)
    return {"vout_mean_v": mean, "ripple_mv": 1e3 * q / c_total, "rate_hz": rate, "mode": mode,
            "transfer_us": 1e6 / rate if rate else math.inf, "rescue_ua": 1e6 * i_rescue,
            "r_out_ohm": r_out(params.c_f, rate, params.t_p, settling_tau(params.t_p, network.charge_ratio)) if rate else math.inf,
            "efficiency_pct": 100 * mean * i_load / p_in if p_in > 0 else 0.0}
