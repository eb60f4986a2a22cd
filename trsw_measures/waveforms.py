import math

import numpy as np

from .errors import MeasureError
from .arrays import waveform
from .spectra import envelope


def crossing(t, v, level, edge="rise", after=None):
    """First time after `after` at which v crosses level on the given edge, interpolated."""
    t, v = waveform(t, v)
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge '{edge}' is neither rise nor fall")
    start = t[0] if after is None else after

    if edge == "rise":
        hits = np.nonzero((v[:-1] < level) & (v[1:] >= level))[0]
    else:
        hits = np.nonzero((v[:-1] > level) & (v[1:] <= level))[0]
    for index in hits:
        fraction = (level - v[index]) / (v[index + 1] - v[index])
        time = t[index] + fraction * (t[index + 1] - t[index])
        if time >= start:
            return float(time)
    where = "" if after is None else f" after {after:g} s"
    raise MeasureError(f"no {edge} through {level:g}{where}")


def high_time(t, v, level, after=None):
    """Time from the first rise through level to the next fall through it."""
    rise = crossing(t, v, level, "rise", after)
    fall = crossing(t, v, level, "fall", rise)
    return fall - rise


def settling_time(t, v, t_start, final, fraction=0.9):
    """Time from t_start until v first reaches fraction * final.

    The final value is given by the caller, because a record cut short never shows it.
    """
    t, v = waveform(t, v)
    if final == 0.0 or not math.isfinite(final):
        raise MeasureError(f"final value {final} cannot set a threshold")
    if not 0.0 < fraction < 1.0:
        raise MeasureError(f"fraction {fraction} is not between 0 and 1")
    if not t[0] <= t_start < t[-1]:
        raise MeasureError(f"start {t_start:g} s is outside the record")
    threshold = fraction * final
    edge = "rise" if final > 0.0 else "fall"
    initial = float(np.interp(t_start, t, v))
    if (edge == "rise" and initial >= threshold) or (edge == "fall" and initial <= threshold):
        raise MeasureError(f"the waveform is already past {threshold:g} at the start")
    return crossing(t, v, threshold, edge, t_start) - t_start


def turn_on_time(t, ctrl, rf, f0_hz, ctrl_level, final_amplitude, edge, after):
    """Time from ctrl crossing ctrl_level to the envelope first reaching 0.9 * final_amplitude."""
    if not final_amplitude > 0.0:
        raise MeasureError(f"final amplitude {final_amplitude} is not positive")
    start = crossing(t, ctrl, ctrl_level, edge, after)
    envelope_time, amplitude = envelope(t, rf, f0_hz)
    threshold = 0.9 * final_amplitude
    if envelope_time[0] > start or envelope_time[-1] <= start:
        raise MeasureError("the envelope does not cover the control edge")
    if np.interp(start, envelope_time, amplitude) >= threshold:
        raise MeasureError("the envelope is already at 90% when the control edge comes")
    return crossing(envelope_time, amplitude, threshold, "rise", start) - start


def worst(values, pick="max"):
    """The largest or the smallest of the values."""
    array = np.asarray(values, dtype=float).ravel()
    if pick not in ("max", "min"):
        raise MeasureError(f"pick '{pick}' is neither max nor min")
    if array.size == 0:
        raise MeasureError("no values")
    if not np.all(np.isfinite(array)):
        raise MeasureError("a value is not finite")
    return float(array.max() if pick == "max" else array.min())
