import math

import numpy as np
import pytest

from trsw_measures import (MeasureError, crossing, high_time, settling_time, turn_on_time,
                           worst)


def trapezoid(start, width, edge=2e-9, low=0.0, high=1.8, stop=2e-6, points=4001):
    t = np.linspace(0.0, stop, points)
    v = np.interp(t, [0.0, start, start + edge, start + edge + width, start + 2 * edge + width, stop],
                  [low, low, high, high, low, low])
    return t, v


def test_crossing_edges():
    t, v = trapezoid(100e-9, 600e-9)
    assert crossing(t, v, 0.9) == pytest.approx(101e-9, abs=1e-12)
    assert crossing(t, v, 0.9, edge="fall") == pytest.approx(703e-9, abs=1e-12)


def test_crossing_after():
    t = np.linspace(0.0, 4e-6, 40001)
    v = 0.9 + 0.9 * np.sin(2.0 * np.pi * 1e6 * t)
    assert crossing(t, v, 0.9, "rise", after=0.5e-6) == pytest.approx(1e-6, abs=1e-10)
    assert crossing(t, v, 0.9, "fall", after=0.1e-6) == pytest.approx(0.5e-6, abs=1e-10)


def test_crossing_missing():
    t, v = trapezoid(100e-9, 600e-9)
    with pytest.raises(MeasureError, match="no rise"):
        crossing(t, v, 0.9, "rise", after=200e-9)
    with pytest.raises(MeasureError, match="neither"):
        crossing(t, v, 0.9, "up")


def test_high_time():
    t, v = trapezoid(100e-9, 600e-9)
    assert high_time(t, v, 0.9) == pytest.approx(602e-9, abs=1e-12)
    short_t, short_v = trapezoid(100e-9, 40e-9, points=20001)
    assert high_time(short_t, short_v, 0.9) == pytest.approx(42e-9, abs=1e-12)


def test_high_time_needs_a_fall():
    t, v = trapezoid(100e-9, 600e-9, stop=500e-9, points=501)
    with pytest.raises(MeasureError):
        high_time(t, v, 0.9)


def rc_step(tau, cut, start=0.0, final=3.3, points=2000):
    t = np.linspace(0.0, start + cut * tau, points)
    v = np.where(t > start, final * (1.0 - np.exp(-(t - start) / tau)), 0.0)
    return t, v


def test_settling_on_a_step_cut_short():
    tau = 40e-9
    t, v = rc_step(tau, 2.4)
    assert settling_time(t, v, 0.0, 3.3) == pytest.approx(math.log(10.0) * tau, rel=0.01)


def test_settling_counts_from_start():
    tau = 40e-9
    t, v = rc_step(tau, 4.0, start=50e-9)
    assert settling_time(t, v, 50e-9, 3.3) == pytest.approx(math.log(10.0) * tau, rel=0.01)
    assert settling_time(t, v, 50e-9, 3.3, fraction=0.5) == pytest.approx(math.log(2.0) * tau, rel=0.01)


def test_settling_downwards():
    tau = 40e-9
    t, v = rc_step(tau, 4.0, final=-2.0)
    assert settling_time(t, v, 0.0, -2.0) == pytest.approx(math.log(10.0) * tau, rel=0.01)


def test_settling_never_reached():
    t, v = rc_step(40e-9, 2.0)
    with pytest.raises(MeasureError):
        settling_time(t, v, 0.0, 3.3)


def switching(tau, f0=2e9, edge_time=100e-9, stop=400e-9, final=0.5, leak=0.01, falling=False):
    steps = np.random.default_rng(3).uniform(0.5, 1.5, int(stop * f0 * 40))
    t = np.concatenate([[0.0], np.cumsum(steps)]) * stop / steps.sum()
    ctrl = np.interp(t, [0.0, edge_time - 0.5e-9, edge_time + 0.5e-9, stop], [0.0, 0.0, 1.8, 1.8])
    if falling:
        ctrl = 1.8 - ctrl
    amplitude = np.where(t > edge_time, leak + (final - leak) * (1.0 - np.exp(-(t - edge_time) / tau)), leak)
    return t, ctrl, amplitude * np.sin(2.0 * np.pi * f0 * t)


def test_turn_on_time():
    tau = 40e-9
    t, ctrl, rf = switching(tau)
    expected = tau * math.log((0.5 - 0.01) / (0.5 - 0.45))
    assert turn_on_time(t, ctrl, rf, 2e9, 0.9, 0.5, "rise", 0.0) == pytest.approx(expected, rel=0.01)


def test_turn_on_time_falling_control():
    tau = 25e-9
    t, ctrl, rf = switching(tau, falling=True)
    expected = tau * math.log((0.5 - 0.01) / (0.5 - 0.45))
    assert turn_on_time(t, ctrl, rf, 2e9, 0.9, 0.5, "fall", 0.0) == pytest.approx(expected, rel=0.01)
    with pytest.raises(MeasureError):
        turn_on_time(t, ctrl, rf, 2e9, 0.9, 0.5, "rise", 0.0)


def test_turn_on_time_never_on():
    t, ctrl, rf = switching(40e-9)
    with pytest.raises(MeasureError):
        turn_on_time(t, ctrl, rf, 2e9, 0.9, 1.0, "rise", 0.0)


@pytest.mark.parametrize("values", [[3.0, 1.0, 2.0], [1.0, 2.0, 3.0], [3.0, 2.0, 1.0]])
def test_worst(values):
    assert worst(values, "max") == 3.0
    assert worst(values, "min") == 1.0
    assert worst(values) == 3.0


def test_worst_negative():
    assert worst([-1.5, -0.5], "max") == -0.5
    assert worst([-0.5, -1.5], "min") == -1.5


def test_worst_bad_input():
    with pytest.raises(MeasureError):
        worst([], "max")
    with pytest.raises(MeasureError):
        worst([1.0, float("nan")], "max")
    with pytest.raises(MeasureError):
        worst([1.0, 2.0], "largest")
