import numpy as np
import pytest

from trsw_measures import MeasureError, drift, input_p1db, input_p1db_bound, off_margin, threshold_curve

F0 = 2e9


def record(stop=700e-9, step=10e-12):
    return np.arange(0.0, stop + step / 2, step)


# drift

def test_drift_of_a_ramp_under_a_tone():
    t = record()
    # 8 mV/us under a 0.5 V tone, read between the centres of two 5 ns windows 495 ns apart
    v = 0.3 + 8e-3 * t / 1e-6 + 0.5 * np.cos(2 * np.pi * F0 * t)
    assert drift(t, v, F0) == pytest.approx(3.96e-3, abs=2e-6)


def test_drift_sign_follows_the_node():
    t = record()
    assert drift(t, 1.0 - 8e-3 * t / 1e-6, F0) == pytest.approx(-3.96e-3, abs=2e-6)


def test_settled_node_has_no_drift():
    t = record()
    v = -0.2 + 0.1 * np.sin(2 * np.pi * F0 * t) + 0.01 * np.cos(4 * np.pi * F0 * t)
    assert abs(drift(t, v, F0)) < 1e-6


def test_decay_is_read_over_the_last_500_ns_only():
    t = record(1500e-9)
    v = 0.05 * np.exp(-t / 300e-9)
    expected = 0.05 * (np.exp(-1497.5e-9 / 300e-9) - np.exp(-1002.5e-9 / 300e-9))
    assert drift(t, v, F0) == pytest.approx(expected, rel=1e-3)


def test_short_record_fails():
    t = record(400e-9)
    with pytest.raises(MeasureError, match="shorter"):
        drift(t, np.zeros_like(t), F0)


def test_garbled_record_fails():
    t = record()
    v = np.zeros_like(t)
    v[1000] = np.nan
    with pytest.raises(MeasureError):
        drift(t, v, F0)


# threshold against body bias

def sweep(biases, thresholds, slope=10.0, floor=1e-12):
    """Gate sweeps at each body bias of a device whose current rises a decade every 1/slope V
    through 1 uA at its threshold."""
    gate = np.arange(0.0, 1.5001, 0.002)
    body = np.concatenate([np.full_like(gate, bias) for bias in biases])
    current = np.concatenate([np.maximum(floor, 1e-6 * 10.0 ** (slope * (gate - vth))) for vth in thresholds])
    return body, np.tile(gate, len(biases)), -current


def test_threshold_curve_known_points():
    biases, thresholds = threshold_curve(*sweep([-0.5, 0.0, 0.5], [0.9, 0.7, 0.45]), 1e-6)
    assert list(biases) == pytest.approx([-0.5, 0.0, 0.5])
    assert list(thresholds) == pytest.approx([0.9, 0.7, 0.45], abs=1e-5)


def test_junction_current_of_a_forward_body_is_taken_off():
    # 0.8 uA of body junction current at 0.6 V would read the threshold 0.07 V low
    body, gate, current = sweep([0.0, 0.6], [0.7, 0.45])
    current = current - np.where(body > 0.5, 0.8e-6, 0.0)
    _, thresholds = threshold_curve(body, gate, current, 1e-6)
    assert list(thresholds) == pytest.approx([0.7, 0.45], abs=1e-5)


def test_threshold_curve_sorts_the_biases():
    biases, thresholds = threshold_curve(*sweep([0.5, -0.5, 0.0], [0.45, 0.9, 0.7]), 1e-6)
    assert list(biases) == pytest.approx([-0.5, 0.0, 0.5])
    assert list(thresholds) == pytest.approx([0.9, 0.7, 0.45], abs=1e-5)


def test_threshold_curve_without_a_crossing_fails():
    with pytest.raises(MeasureError, match="does not cross"):
        threshold_curve(*sweep([0.0, 0.5], [0.7, 1.8]), 1e-6)


def test_threshold_curve_of_unequal_arrays_fails():
    body, gate, current = sweep([0.0, 0.5], [0.7, 0.45])
    with pytest.raises(MeasureError):
        threshold_curve(body, gate, current[:-1], 1e-6)


# off device margin

BIASES = np.array([-1.0, 0.0, 0.6])
THRESHOLDS = np.array([1.0, 0.8, 0.5])


def off_device(peak_body):
    """A device between a drain swinging from 0 to 2 V and a grounded source, whose gate and body
    rise at the drain's peaks."""
    t = record(50e-9)
    swing = np.cos(2 * np.pi * F0 * t)
    gate = 0.3 + 0.2 * np.maximum(swing, 0.0)
    body = peak_body * np.maximum(swing, 0.0)
    return t, gate, 1.0 + swing, np.zeros_like(t), body


def test_margin_at_the_peak_body_bias():
    # at the peak, vgs 0.5 V and vbs 0.6 V, where the threshold is 0.5 V
    margin, vbs, vgs = off_margin(*off_device(0.6), BIASES, THRESHOLDS)
    assert margin == pytest.approx(0.0, abs=2e-3)
    assert vbs == pytest.approx(0.6, abs=1e-3)
    assert vgs == pytest.approx(0.5, abs=1e-3)


def test_margin_is_lower_than_at_the_average_body():
    # an average body near 0.2 V would give 0.8 - 0.1 - 0.5 = 0.2 V of margin
    margin, _, _ = off_margin(*off_device(0.6), BIASES, THRESHOLDS)
    assert margin < 0.1


def test_source_is_the_lower_terminal_either_way():
    t, gate, drain, source, body = off_device(0.3)
    forward = off_margin(t, gate, drain, source, body, BIASES, THRESHOLDS)
    backward = off_margin(t, gate, source, drain, body, BIASES, THRESHOLDS)
    assert forward == pytest.approx(backward)
    # threshold 0.8 - 0.3 * 0.5 = 0.65 V against 0.5 V
    assert forward[0] == pytest.approx(0.15, abs=2e-3)


def test_gate_at_the_negative_swing_counts():
    # the drain's low half makes it the source, and the gate then sits 2.3 V over it
    t = record(50e-9)
    drain = 2.0 * np.cos(2 * np.pi * F0 * t)
    gate = np.full_like(t, 0.3)
    margin, _, vgs = off_margin(t, gate, drain, np.zeros_like(t), np.minimum(drain, 0.0), BIASES, THRESHOLDS)
    assert vgs == pytest.approx(2.3, abs=1e-3)
    assert margin == pytest.approx(0.8 - 2.3, abs=1e-3)


def test_body_beyond_the_sweep_fails():
    with pytest.raises(MeasureError, match="beyond"):
        off_margin(*off_device(0.7), BIASES, THRESHOLDS)


def test_short_terminal_fails():
    t, gate, drain, source, body = off_device(0.3)
    with pytest.raises(MeasureError):
        off_margin(t, gate, drain[:-1], source, body, BIASES, THRESHOLDS)


# compression point from held levels

def test_p1db_between_held_levels():
    # gains at 0, 15, 20, 23 and 26 dBm: -1.0, -1.1, -1.4, -1.8 and -2.6 dB
    pin = [0.0, 15.0, 20.0, 23.0, 26.0]
    gain = [-1.0, -1.1, -1.4, -1.8, -2.6]
    pout = [level + value for level, value in zip(pin, gain)]
    assert input_p1db(pin, pout) == pytest.approx(23.75, abs=1e-9)


def test_p1db_above_the_last_held_level_fails():
    pin = [0.0, 15.0, 20.0, 23.0]
    pout = [level - 1.0 - 0.02 * max(0.0, level - 10.0) for level in pin]
    with pytest.raises(MeasureError, match="never"):
        input_p1db(pin, pout)


def test_p1db_bound_above_the_last_held_level():
    pin = [0.0, 15.0, 20.0, 24.0]
    pout = [level - 1.0 - 0.02 * max(0.0, level - 10.0) for level in pin]
    assert input_p1db_bound(pin, pout) == (24.0, True)
    pin = [0.0, 15.0, 20.0, 23.0, 26.0]
    pout = [level + value for level, value in zip(pin, [-1.0, -1.1, -1.4, -1.8, -2.6])]
    value, bounded = input_p1db_bound(pin, pout)
    assert value == pytest.approx(23.75, abs=1e-9)
    assert not bounded


def test_p1db_needs_rising_levels():
    with pytest.raises(MeasureError):
        input_p1db([0.0, 20.0, 15.0], [-1.0, 18.0, 13.0])
