import json
import math
import os
import re

import numpy as np
from scipy.integrate import solve_ivp
from scipy.optimize import brentq, least_squares

from .arrays import waveform
from .errors import MeasureError
from .spectra import envelope

CODES = 32

# every gate network is normalized to 1 pF on its gates; the common node carries 1% of that
COMMON_SHARE = 0.01
CLIP_SMOOTHING = 0.02

# channel conductance below this is left to the off capacitance, and not fitted
CONDUCTANCE_FLOOR = 1e-4

_FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def read_figures(path, names):
    """The figures that a deck printed as 'name = number', each exactly once and finite."""
    path = os.fspath(path)
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    wanted = set(names)
    found = {}
    with open(path, errors="replace") as handle:
        for line in handle:
            match = _FIGURE.match(line)
            if not match or match.group(1) not in wanted:
                continue
            name, text = match.groups()
            try:
                value = float(text)
            except ValueError:
                raise MeasureError(f"{path}: {name} reads '{text}', not a number") from None
            if not math.isfinite(value):
                raise MeasureError(f"{path}: {name} is {text}")
            if name in found:
                raise MeasureError(f"{path}: {name} is printed twice")
            found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"{path}: no {', '.join(missing)}")
    return found


def indexed(figures, prefix, count):
    """prefix_0 to prefix_(count-1) of a read_figures result, as an array."""
    return np.array([figures[f"{prefix}_{k}"] for k in range(count)])


def _points(x, y, least):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.shape != y.shape or x.ndim != 1:
        raise MeasureError("the points must be two equal one-dimensional arrays")
    if len(x) < least:
        raise MeasureError(f"{len(x)} points, at least {least} needed")
    if not np.all(np.isfinite(x)) or not np.all(np.isfinite(y)):
        raise MeasureError("a point is not finite")
    if len(np.unique(x)) != len(x):
        raise MeasureError("two points share an abscissa")
    order = np.argsort(x)
    return x[order], y[order]


def softplus(x, width):
    x = np.asarray(x, dtype=float)
    scaled = x / width
    return np.where(scaled > 40.0, x, width * np.log1p(np.exp(np.minimum(scaled, 40.0))))


def channel_conductance(gate_v, k, vth, n, theta):
    """The model's channel conductance: a smoothed overdrive, degraded by theta."""
    overdrive = softplus(np.asarray(gate_v, dtype=float) - vth, n)
    return k * overdrive / (1.0 + theta * overdrive)


def fit_conductance(gate_v, conductance):
    """k, vth, n and theta of channel_conductance, from a stack's conductance against gate voltage.

    The first point must be at 0 V, where only the drain-source bias resistors conduct. That
    conductance is taken off every point, and points below CONDUCTANCE_FLOOR are not fitted.
    """
    gate_v, conductance = _points(gate_v, conductance, 5)
    if gate_v[0] != 0.0:
        raise MeasureError("the lowest gate voltage must be 0 V, the stack fully off")
    channel = conductance - conductance[0]
    keep = channel > CONDUCTANCE_FLOOR
    if np.count_nonzero(keep) < 4:
        raise MeasureError(f"{np.count_nonzero(keep)} points conduct above {CONDUCTANCE_FLOOR:g} S, 4 needed")
    if np.any(np.diff(channel[keep]) <= 0.0):
        raise MeasureError("the conductance does not rise with the gate voltage")
    x, y = gate_v[keep], channel[keep]

    # start from the straight line through the two highest points
    slope = (y[-1] - y[-2]) / (x[-1] - x[-2])
    start = [math.log(max(slope, 1e-6)), x[-1] - y[-1] / max(slope, 1e-6), math.log(0.05), 0.1]

    def residual(p):
        model = channel_conductance(x, math.exp(p[0]), p[1], math.exp(p[2]), p[3])
        return np.log(np.maximum(model, 1e-30)) - np.log(y)

    result = least_squares(residual, start, bounds=([-20.0, -2.0, math.log(1e-3), 0.0],
                                                    [10.0, 5.0, math.log(1.0), 10.0]))
    if not result.success:
        raise MeasureError(f"the conductance fit did not converge ({result.message})")
    worst = float(np.max(np.abs(result.fun)))
    if worst > 0.25:
        raise MeasureError(f"the conductance law misses a point by {100 * (math.exp(worst) - 1):.0f}%")
    k, vth, n, theta = math.exp(result.x[0]), float(result.x[1]), math.exp(result.x[2]), float(result.x[3])
    return {"k": k, "vth": vth, "n": n, "theta": theta, "worst_pct": 100.0 * (math.exp(worst) - 1.0)}


def fit_capacitance(voltage, capacitance, span):
    """c0, c1 and c2 of c0 + c1 v + c2 v^2 through capacitance against voltage.

    The law must stay positive over +-span, which the model's signal reaches.
    """
    voltage, capacitance = _points(voltage, capacitance, 4)
    if np.any(capacitance <= 0.0):
        raise MeasureError("a capacitance is not positive")
    c2, c1, c0 = np.polyfit(voltage, capacitance, 2)
    check = np.linspace(-span, span, 41)
    if np.any(c0 + c1 * check + c2 * check ** 2 <= 0.0):
        raise MeasureError(f"the capacitance law turns negative within +-{span} V")
    return float(c0), float(c1), float(c2)


def fit_width_law(codes, widths):
    """Width at code 0 and width step of the one-shot, by least squares on a straight line."""
    codes, widths = _points(codes, widths, 3)
    if np.any(codes < 0) or np.any(codes > CODES - 1) or np.any(codes != np.round(codes)):
        raise MeasureError("a code is not a whole number from 0 to 31")
    if np.any(widths <= 0.0) or np.any(np.diff(widths) <= 0.0):
        raise MeasureError("the width does not grow with the code")
    step, width0 = np.polyfit(codes, widths, 1)
    worst = float(np.max(np.abs(width0 + step * codes - widths) / widths))
    if worst > 0.05:
        raise MeasureError(f"the width is {100 * worst:.1f}% off a straight line")
    return float(width0), float(step)


def calibrated_code(width0, step, settle):
    """The smallest code whose width exceeds the settling time, as the calibration settles."""
    if not (width0 > 0.0 and step > 0.0 and settle > 0.0):
        raise MeasureError("width, step and settling time must be positive")
    for code in range(CODES):
        if width0 + step * code > settle:
            return code
    raise MeasureError(f"no code reaches {settle:g} s; the calibration would end with CAL_ERR")


def _clipped(v, top):
    # scalar form: the solver calls this a million times in a fit
    scaled = (top - v) / CLIP_SMOOTHING
    if scaled > 40.0:
        return v
    return top - CLIP_SMOOTHING * math.log1p(math.exp(scaled))


def _solve(drive, vddh, tau_common, tau_bypassed, tau_gate, follower_vth, enable, end, tau_drive,
           times=None, events=None):
    top = vddh - follower_vth
    stepped = np.isscalar(drive)
    if stepped:
        level = float(drive)
        start = vddh if level == 0.0 else 0.0
        origin = 0.0
        max_step = tau_gate / 5.0
        if not tau_drive > 0.0:
            raise MeasureError("a stepped drive needs a positive drive time constant")
    else:
        table_time, table_v = (np.asarray(values, dtype=float) for values in drive)
        start = float(table_v[0])
        origin = float(table_time[0])
        max_step = min(tau_gate / 5.0, 0.5e-9)

    def slope(time, state):
        if stepped:
            source, common, gate = state
        else:
            common, gate = state
            source = float(np.interp(time, table_time, table_v))
        bypass = enable * (_clipped(source, top) - _clipped(common, top)) / tau_bypassed
        into_common = (source - common) / tau_common + bypass - (common - gate) / tau_gate
        rates = [into_common / COMMON_SHARE, (common - gate) / tau_gate]
        if stepped:
            into_source = (level - source) / tau_drive - (source - common) / tau_common - bypass
            rates.insert(0, into_source / COMMON_SHARE)
        return rates

    initial = [start] * (3 if stepped else 2)
    result = solve_ivp(slope, (origin, float(end)), initial, method="LSODA", t_eval=times, events=events,
                       rtol=1e-7, atol=1e-9, max_step=max_step, first_step=tau_gate * 1e-3)
    if not result.success:
        raise MeasureError(f"the gate network did not solve ({result.message})")
    if not stepped and times is not None:
        result.y = np.vstack([np.interp(times, table_time, table_v), result.y])
    return result


def gate_response(drive, vddh, tau_common, tau_bypassed, tau_gate, follower_vth, enable, times, tau_drive=0.0,
                  nodes=False):
    """The model's gate voltage at the given times, in s.

    drive is either a level, to which the level shifter's output steps at 0 s and which reaches the
    network through tau_drive, or a pair of arrays (time, voltage) that gives the network's input
    node directly. Every node starts at the drive's first level, or for a step at the other rail
    (VDDH for a drive to 0 V, else 0 V). With nodes set, the input, common and gate nodes are
    returned.
    """
    times = np.asarray(times, dtype=float)
    result = _solve(drive, vddh, tau_common, tau_bypassed, tau_gate, follower_vth, enable, times[-1], tau_drive,
                    times=times)
    return result.y if nodes else result.y[-1]


def _time_to(drive, vddh, taus, follower_vth, enable, level, horizon, tau_drive=0.0):
    """First time at which the model's gate passes level, or infinity within the horizon."""
    def passed(_, state):
        return state[-1] - level

    passed.terminal = True
    result = _solve(drive, vddh, *taus, follower_vth, enable, horizon, tau_drive, events=passed)
    if len(result.t_events[0]) == 0:
        return math.inf
    return float(result.t_events[0][0])


def fit_gate_network(vddh, gate_tau, common_rise, bypassed_fall, held, drive_time, drive_v, hold_time=300e-9):
    """Drive, common, bypassed and per-gate time constants and the follower threshold of one branch.

    gate_tau is the time to 63.2% with the common node stepped hard, common_rise the time from
    the drive's edge to 63.2% of VDDH with the bypass off, bypassed_fall the time from the drive's
    edge to 36.8% of VDDH with the bypass on, and held the gate's level hold_time after a rising
    edge with the bypass on. drive_time and drive_v are the level shifter's output over the
    bypassed fall, with the drive's edge at 0 s. All times are in s.

    The bypassed constant is fitted with the measured output as the network's input, so that it
    holds the bypass stack alone. The drive constant is then the level shifter's output
    resistance under this load, the share of the fall that an ideal step at the edge leaves over.
    """
    values = [vddh, gate_tau, common_rise, bypassed_fall, held, hold_time]
    if not all(math.isfinite(value) and value > 0.0 for value in values):
        raise MeasureError("every gate network figure must be positive and finite")
    if not gate_tau < bypassed_fall < common_rise:
        raise MeasureError("the per-gate, bypassed and common times must rise in that order")
    if not 0.5 * vddh < held < vddh:
        raise MeasureError(f"the held level {held:g} V is not between half of VDDH and VDDH")
    drive_time = np.asarray(drive_time, dtype=float)
    drive_v = np.asarray(drive_v, dtype=float)
    if drive_time.shape != drive_v.shape or drive_time.ndim != 1 or len(drive_time) < 10:
        raise MeasureError("the drive waveform must be two equal arrays of at least 10 points")
    if not np.all(np.isfinite(drive_time)) or not np.all(np.isfinite(drive_v)) or np.any(np.diff(drive_time) <= 0.0):
        raise MeasureError("the drive waveform's time must be finite and rising")
    if not (drive_time[0] <= 0.0 and drive_time[-1] >= 2.0 * bypassed_fall):
        raise MeasureError("the drive waveform must cover the edge and twice the bypassed fall")
    if not drive_v[0] > 0.9 * vddh:
        raise MeasureError(f"the drive starts at {drive_v[0]:g} V, not at VDDH")
    drive = (drive_time, drive_v)

    # per-gate time constant directly
    tau_gate = gate_tau

    def common_error(tau, tau_drive):
        return _time_to(vddh, vddh, (tau, 1.0, tau_gate), 0.0, 0.0, 0.632 * vddh, 3.0 * tau,
                        tau_drive=tau_drive) - common_rise

    # the common constant, with the drive nearly ideal at first
    tau_drive = 1e-3 * gate_tau
    tau_common = brentq(common_error, 0.2 * common_rise, 1.5 * common_rise, args=(tau_drive,), xtol=1e-12,
                        rtol=1e-6)

    # the bypassed fall, the drive and the held level each depend on the others, so alternate
    follower_vth = vddh - held
    for _ in range(8):
        def bypass_error(tau):
            return _time_to(drive, vddh, (tau_common, tau, tau_gate), follower_vth, 1.0, 0.368 * vddh,
                            4.0 * bypassed_fall) - bypassed_fall

        low = 0.05 * bypassed_fall
        if bypass_error(low) > 0.0:
            raise MeasureError("the drive waveform and per-gate time constant alone are slower than the bypassed fall")
        tau_bypassed = brentq(bypass_error, low, 2.0 * bypassed_fall, xtol=1e-13, rtol=1e-7)

        def drive_error(tau):
            return _time_to(0.0, vddh, (tau_common, tau_bypassed, tau_gate), follower_vth, 1.0, 0.368 * vddh,
                            4.0 * bypassed_fall, tau_drive=tau) - bypassed_fall

        tiny = 1e-3 * tau_bypassed
        if drive_error(tiny) > 0.0:
            raise MeasureError("an ideal drive is slower than the measured one")
        tau_drive = brentq(drive_error, tiny, 2.0 * bypassed_fall, xtol=1e-13, rtol=1e-7)

        def held_error(threshold):
            gate = gate_response(vddh, vddh, tau_common, tau_bypassed, tau_gate, threshold, 1.0,
                                 np.linspace(0.0, hold_time, 601), tau_drive)
            return gate[-1] - held

        previous = (follower_vth, tau_drive)
        follower_vth = brentq(held_error, 0.0, 0.9 * vddh, xtol=1e-7)
        if abs(follower_vth - previous[0]) < 1e-5 and abs(tau_drive - previous[1]) < 1e-4 * tau_drive:
            break

    # the drive slows the common rise by about its own share, so the common constant is fitted again
    tau_common = brentq(common_error, 0.2 * common_rise, 1.5 * common_rise, args=(tau_drive,), xtol=1e-12,
                        rtol=1e-6)
    return {"tau_drive": tau_drive, "tau_common": tau_common, "tau_bypassed": tau_bypassed, "tau_gate": tau_gate,
            "follower_vth": follower_vth}


def loss_settle_time(t, rf, f0_hz, final, start, within_db=0.1):
    """Time from start until the envelope stays within within_db of final (loss above settled)."""
    if not final > 0.0 or not within_db > 0.0:
        raise MeasureError("the final amplitude and the band must be positive")
    t, rf = waveform(t, rf)
    centre, amplitude = envelope(t, rf, f0_hz)
    if not centre[0] <= start < centre[-1]:
        raise MeasureError("the envelope does not cover the edge")
    limit = final * 10.0 ** (-within_db / 20.0)
    after = centre >= start
    if amplitude[-1] < limit:
        raise MeasureError(f"the loss is not within {within_db} dB of settled at the end of the record")
    outside = np.nonzero(after & (amplitude < limit))[0]
    if len(outside) == 0:
        return 0.0
    index = int(outside[-1])
    fraction = (limit - amplitude[index]) / (amplitude[index + 1] - amplitude[index])
    return float(centre[index] + fraction * (centre[index + 1] - centre[index]) - start)


def write_parameters(path, parameters):
    """The fitted parameters as JSON, each a finite number."""
    for name, value in parameters.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MeasureError(f"parameter {name} is {value!r}")
    with open(path, "w") as handle:
        json.dump(parameters, handle, indent=2, sort_keys=True)
        handle.write("\n")


def read_parameters(path):
    path = os.fspath(path)
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    try:
        with open(path) as handle:
            parameters = json.load(handle)
    except json.JSONDecodeError as error:
        raise MeasureError(f"{path}: {error}") from None
    if not isinstance(parameters, dict) or not parameters:
        raise MeasureError(f"{path}: no parameters")
    for name, value in parameters.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MeasureError(f"{path}: parameter {name} is {value!r}")
    return parameters


def model_card(name, parameters, model_parameters):
    """An ngspice .model line for the OSDI module, from the parameters that it takes."""
    missing = [key for key in model_parameters if key not in parameters]
    if missing:
        raise MeasureError(f"no parameter {', '.join(missing)}")
    lines = [f".model {name} trsw_spdt"]
    lines += [f"+ {key}={parameters[key]:.9g}" for key in model_parameters]
    return "\n".join(lines) + "\n"
