import numpy as np
import pytest

from trsw_measures import MeasureError, envelope, harmonic_dbc, tone_amplitude

F0 = 2e9


def uneven_time(stop, points, seed=7):
    # a timestep that wanders like a simulator's
    steps = np.random.default_rng(seed).uniform(0.5, 1.5, points)
    return np.concatenate([[0.0], np.cumsum(steps)]) * stop / steps.sum()


def tone(t, amplitude=0.7, second=0.0, third=0.0, offset=0.3):
    phase = 2.0 * np.pi * F0 * t
    return (offset + amplitude * np.sin(phase + 0.4) + second * np.sin(2.0 * phase + 1.1)
            + third * np.sin(3.0 * phase - 0.6))


def test_tone_amplitude():
    t = uneven_time(10e-9, 4000)
    v = tone(t, amplitude=0.7, second=0.05)
    assert tone_amplitude(t, v, F0, 1.13e-9, 9.6e-9) == pytest.approx(0.7, rel=1e-3)


def test_tone_amplitude_picks_its_frequency():
    t = uneven_time(10e-9, 4000)
    v = tone(t, amplitude=0.2, second=0.5)
    assert tone_amplitude(t, v, F0, 1e-9, 9e-9) == pytest.approx(0.2, rel=1e-3)
    assert tone_amplitude(t, v, 2.0 * F0, 1e-9, 9e-9) == pytest.approx(0.5, rel=1e-3)


def test_tone_window_outside_record():
    t = uneven_time(10e-9, 4000)
    with pytest.raises(MeasureError, match="window"):
        tone_amplitude(t, tone(t), F0, 1e-9, 11e-9)


def test_tone_window_shorter_than_a_period():
    t = uneven_time(10e-9, 4000)
    with pytest.raises(MeasureError, match="period"):
        tone_amplitude(t, tone(t), F0, 1e-9, 1.3e-9)


def test_harmonics():
    t = uneven_time(20e-9, 20000)
    v = tone(t, amplitude=1.0, second=0.001, third=0.01)
    assert harmonic_dbc(t, v, F0, 2, 2e-9, 19.1e-9) == pytest.approx(-60.0, abs=0.2)
    assert harmonic_dbc(t, v, F0, 3, 2e-9, 19.1e-9) == pytest.approx(-40.0, abs=0.05)


def test_harmonic_order():
    t = uneven_time(20e-9, 20000)
    with pytest.raises(MeasureError):
        harmonic_dbc(t, tone(t), F0, 0, 2e-9, 19e-9)


def test_envelope_steady():
    t = uneven_time(10e-9, 5000)
    times, amplitude = envelope(t, tone(t, amplitude=0.7, second=0.1), F0)
    assert times[0] == pytest.approx(0.25e-9, rel=0.02)
    assert np.all(np.diff(times) > 0.0)
    assert amplitude == pytest.approx(np.full_like(amplitude, 0.7), rel=2e-3)


def test_envelope_follows_a_step():
    t = uneven_time(20e-9, 10000)
    gain = np.where(t < 10e-9, 0.1, 0.8)
    times, amplitude = envelope(t, gain * np.sin(2.0 * np.pi * F0 * t), F0)
    assert np.interp(5e-9, times, amplitude) == pytest.approx(0.1, rel=1e-2)
    assert np.interp(15e-9, times, amplitude) == pytest.approx(0.8, rel=1e-2)
    assert np.interp(10e-9, times, amplitude) == pytest.approx(0.45, rel=0.05)


def test_envelope_short_record():
    t = np.linspace(0.0, 0.8e-9, 50)
    with pytest.raises(MeasureError, match="periods"):
        envelope(t, tone(t), F0)
