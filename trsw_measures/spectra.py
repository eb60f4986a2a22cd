import numpy as np
from scipy.interpolate import CubicSpline

from .arrays import waveform
from .errors import MeasureError

SAMPLES_PER_PERIOD = 64


def _whole_periods(t, v, freq_hz, t_start, t_stop, samples_per_period):
    """Uniform resampling of the whole periods that fit between t_start and t_stop."""
    t, v = waveform(t, v)
    if freq_hz <= 0.0:
        raise MeasureError(f"frequency {freq_hz:g} Hz is not positive")
    if t_start < t[0] or t_stop > t[-1] or t_stop <= t_start:
        raise MeasureError(
            f"window {t_start:g} to {t_stop:g} s is not inside the record {t[0]:g} to {t[-1]:g} s"
        )
    periods = int(np.floor((t_stop - t_start) * freq_hz * (1.0 + 1e-9)))
    if periods < 1:
        raise MeasureError(f"the window holds no whole period at {freq_hz:g} Hz")
    count = periods * samples_per_period
    grid = t_start + np.arange(count) / (samples_per_period * freq_hz)
    return grid, CubicSpline(t, v)(grid), periods


def tone_amplitude(t, v, freq_hz, t_start, t_stop):
    """Peak amplitude of the tone at freq_hz, by least squares over whole periods."""
    grid, samples, _ = _whole_periods(t, v, freq_hz, t_start, t_stop, SAMPLES_PER_PERIOD)
    phase = 2.0 * np.pi * freq_hz * grid
    basis = np.column_stack([np.cos(phase), np.sin(phase), np.ones_like(phase)])
    coefficients, *_ = np.linalg.lstsq(basis, samples, rcond=None)
    return float(np.hypot(coefficients[0], coefficients[1]))


def whole_period_mean(t, v, freq_hz, t_start, t_stop):
    """Mean of v over the whole periods at freq_hz that fit from t_start on."""
    _, samples, _ = _whole_periods(t, v, freq_hz, t_start, t_stop, SAMPLES_PER_PERIOD)
    return float(samples.mean())


def harmonic_dbc(t, v, f0_hz, n, t_start, t_stop):
    """Level of the n-th harmonic against the fundamental, by FFT over whole periods."""
    if int(n) != n or n < 1:
        raise MeasureError(f"harmonic {n} is not a positive whole number")
    n = int(n)
    samples_per_period = max(SAMPLES_PER_PERIOD, 8 * n)
    _, samples, periods = _whole_periods(t, v, f0_hz, t_start, t_stop, samples_per_period)
    spectrum = np.abs(np.fft.rfft(samples - samples.mean()))
    fundamental = spectrum[periods]
    if fundamental <= 0.0:
        raise MeasureError("no fundamental")
    harmonic = max(spectrum[n * periods], 1e-30 * fundamental)
    return float(20.0 * np.log10(harmonic / fundamental))


def envelope(t, v, f0_hz):
    """Amplitude at f0_hz by I/Q demodulation over a sliding window of one period."""
    t, v = waveform(t, v)
    if f0_hz <= 0.0:
        raise MeasureError(f"frequency {f0_hz:g} Hz is not positive")
    if (t[-1] - t[0]) * f0_hz < 2.0:
        raise MeasureError("the record is shorter than two periods")
    step = 1.0 / (SAMPLES_PER_PERIOD * f0_hz)
    grid = t[0] + np.arange(int(np.floor((t[-1] - t[0]) / step)) + 1) * step
    samples = CubicSpline(t, v)(grid)

    phase = 2.0 * np.pi * f0_hz * grid
    window = np.ones(SAMPLES_PER_PERIOD) / SAMPLES_PER_PERIOD
    in_phase = np.convolve(samples * np.cos(phase), window, mode="valid")
    quadrature = np.convolve(samples * np.sin(phase), window, mode="valid")
    amplitude = 2.0 * np.hypot(in_phase, quadrature)

    # each value is placed at the centre of its window
    centre = grid[: len(amplitude)] + (SAMPLES_PER_PERIOD - 1) * step / 2.0
    return centre, amplitude
