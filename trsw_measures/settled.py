import numpy as np

from .arrays import waveform
from .errors import MeasureError
from .spectra import whole_period_mean

DRIFT_SPAN = 500e-9
DRIFT_PERIODS = 10


def drift(t, v, f0_hz, span=DRIFT_SPAN, periods=DRIFT_PERIODS):
    """Change of v over the last span of the record, each end averaged over whole periods."""
    t, v = waveform(t, v)
    average = periods / f0_hz
    end = t[-1]
    if end - span < t[0] - 1e-15:
        raise MeasureError(f"the record of {(end - t[0]) * 1e9:.1f} ns is shorter than the drift span")
    late = whole_period_mean(t, v, f0_hz, end - average, end)
    early = whole_period_mean(t, v, f0_hz, max(end - span, t[0]), end - span + average)
    return late - early


def threshold_curve(body, gate, current, target):
    """Threshold at each body bias of a reference device's gate sweeps, by a constant current.

    body, gate and current are equal arrays of a sweep of the gate at each of several body
    biases, the gate rising from 0 V within each; the threshold is the gate voltage where the
    channel current first reaches target. A forward-biased body adds its junction current to the
    drain's, so the current at the first gate voltage of each sweep is taken off.
    """
    body = np.asarray(body, dtype=float)
    gate = np.asarray(gate, dtype=float)
    signed = np.asarray(current, dtype=float)
    current = np.abs(signed)
    if not body.shape == gate.shape == current.shape or body.ndim != 1 or len(body) < 4:
        raise MeasureError("the threshold sweep needs equal arrays")
    if not (np.all(np.isfinite(body)) and np.all(np.isfinite(gate)) and np.all(np.isfinite(current))):
        raise MeasureError("the threshold sweep holds a value that is not finite")
    starts = [0] + [int(index) + 1 for index in np.nonzero(np.diff(gate) < 0.0)[0]] + [len(gate)]
    biases = []
    thresholds = []
    for start, stop in zip(starts[:-1], starts[1:]):
        bias = body[start:stop]
        if np.ptp(bias) > 1e-9 or stop - start < 2:
            raise MeasureError(f"the body bias changes within the gate sweep at {bias[0]:.3f} V")
        channel = np.abs(signed[start:stop] - signed[start])
        above = np.nonzero(channel >= target)[0]
        if len(above) == 0 or above[0] == 0:
            raise MeasureError(f"the current at body bias {bias[0]:.3f} V does not cross {target:g} A in the sweep")
        index = int(above[0])
        low, high = np.log(max(channel[index - 1], 1e-30)), np.log(channel[index])
        index += start
        fraction = (np.log(target) - low) / (high - low)
        biases.append(float(bias[0]))
        thresholds.append(float(gate[index - 1] + fraction * (gate[index] - gate[index - 1])))
    order = np.argsort(biases)
    biases = np.array(biases)[order]
    if np.any(np.diff(biases) <= 0.0):
        raise MeasureError("the threshold sweep repeats a body bias")
    return biases, np.array(thresholds)[order]


def off_margin(t, gate, drain, source, body, biases, thresholds):
    """Least margin of an off device's gate below its threshold over the record.

    At each instant the lower of drain and source is the source, and the threshold is taken at
    the body's bias over that source at that instant, so that a p-well pumped up at the swing's
    peaks lowers the threshold where the gate is highest. A body bias below the sweep takes the
    threshold at the sweep's lowest bias, which can only be lower. Returns the margin, the body
    bias and the gate voltage at the worst instant.
    """
    t, gate = waveform(t, gate)
    arrays = [np.asarray(array, dtype=float) for array in (drain, source, body)]
    if any(array.shape != t.shape for array in arrays):
        raise MeasureError("gate, drain, source and body must be as long as time")
    drain, source, body = arrays
    if not all(np.all(np.isfinite(array)) for array in arrays):
        raise MeasureError("a terminal holds a value that is not finite")
    low = np.minimum(drain, source)
    vbs = body - low
    if vbs.max() > biases[-1]:
        raise MeasureError(f"body bias {vbs.max():.3f} V is beyond the threshold sweep's {biases[-1]:.3f} V")
    vgs = gate - low
    margin = np.interp(vbs, biases, thresholds) - vgs
    worst = int(np.argmin(margin))
    return float(margin[worst]), float(vbs[worst]), float(vgs[worst])
