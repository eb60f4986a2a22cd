import numpy as np

from .errors import MeasureError


def waveform(t, v):
    """Both arrays as floats, checked for equal length, finite values and rising time."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or t.ndim != 1 or len(t) < 2:
        raise MeasureError("time and value must be equal one-dimensional arrays of two points or more")
    if not np.all(np.isfinite(t)) or not np.all(np.isfinite(v)):
        raise MeasureError("the waveform holds a value that is not finite")
    if np.any(np.diff(t) <= 0.0):
        raise MeasureError("time does not increase")
    return t, v
