import numpy as np

from .errors import MeasureError


def loss_db(network, freq_hz, to_port, from_port):
    """Loss from from_port to to_port (ports counted from 1), positive in dB."""
    ports = network.s.shape[1]
    for port in (to_port, from_port):
        if not 1 <= port <= ports:
            raise MeasureError(f"port {port} is not one of 1 to {ports}")
    frequency = network.f
    if not frequency[0] <= freq_hz <= frequency[-1]:
        raise MeasureError(
            f"{freq_hz:g} Hz is outside the band {frequency[0]:g} to {frequency[-1]:g} Hz"
        )
    magnitude = np.abs(network.s[:, to_port - 1, from_port - 1])
    value = float(np.interp(freq_hz, frequency, magnitude))
    if value <= 0.0:
        raise MeasureError(f"S{to_port}{from_port} is zero at {freq_hz:g} Hz")
    return -20.0 * np.log10(value)


def _gain_drop(pin_dbm, pout_dbm):
    pin = np.asarray(pin_dbm, dtype=float)
    pout = np.asarray(pout_dbm, dtype=float)
    if pin.shape != pout.shape or pin.ndim != 1 or len(pin) < 2:
        raise MeasureError("the sweep needs two equal one-dimensional arrays of two points or more")
    if not np.all(np.isfinite(pin)) or not np.all(np.isfinite(pout)):
        raise MeasureError("the sweep holds a value that is not finite")
    if np.any(np.diff(pin) <= 0.0):
        raise MeasureError("the input power does not increase")
    return pin, (pout - pin)[0] - (pout - pin)


def _first_crossing(pin, drop):
    index = int(np.nonzero(drop >= 1.0)[0][0])
    fraction = (1.0 - drop[index - 1]) / (drop[index] - drop[index - 1])
    return float(pin[index - 1] + fraction * (pin[index] - pin[index - 1]))


def input_p1db(pin_dbm, pout_dbm):
    """Input power at which the gain is 1 dB below that of the first point."""
    pin, drop = _gain_drop(pin_dbm, pout_dbm)
    if not np.any(drop >= 1.0):
        raise MeasureError(f"the gain never falls by 1 dB (at most {drop.max():.3f} dB)")
    return _first_crossing(pin, drop)


def input_p1db_bound(pin_dbm, pout_dbm):
    """Input 1 dB compression point, and whether it is only a lower bound.

    When the gain has not fallen by 1 dB at the last point, the compression point lies above it,
    and the last point is returned with True.
    """
    pin, drop = _gain_drop(pin_dbm, pout_dbm)
    if not np.any(drop >= 1.0):
        return float(pin[-1]), True
    return _first_crossing(pin, drop), False
