import math
from pathlib import Path

import numpy as np
import pytest

from trsw_measures import MeasureError
from trsw_measures.model import (calibrated_code, channel_conductance, fit_capacitance, fit_conductance,
                                 fit_gate_network, fit_width_law, gate_response, loss_settle_time, model_card,
                                 read_figures, read_parameters, write_parameters)

CASES = Path(__file__).resolve().parent / "cases"
VDDH = 3.3
F0 = 2e9

GATE_V = np.array([0.0, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0, 1.3, 1.8, 2.5, VDDH])
BIAS_G = 5e-6
CHANNEL = {"k": 0.135, "vth": 0.86, "n": 0.053, "theta": 0.40}

GATE = {"tau_drive": 18e-9, "tau_common": 1.46e-6, "tau_bypassed": 12e-9, "tau_gate": 6e-9, "follower_vth": 0.68}


# figures printed by a deck

def test_figures_read_by_name():
    figures = read_figures(CASES / "model_figures.log", ["gate_v_0", "series_g_0", "replica_settle_ns"])
    assert figures == {"gate_v_0": 0.0, "series_g_0": 5.00852e-6, "replica_settle_ns": 64.10758}


@pytest.mark.parametrize("case", ["model_figures_garbled.log", "model_figures_twice.log", "no_such.log"])
def test_figures_garbled_twice_or_missing_fail(case):
    with pytest.raises(MeasureError):
        read_figures(CASES / case, ["gate_v_0", "replica_settle_ns"])


def test_figures_absent_name_fails():
    with pytest.raises(MeasureError, match="shunt_g_0"):
        read_figures(CASES / "model_figures.log", ["gate_v_0", "shunt_g_0"])


# channel conductance

def measured_conductance(k=CHANNEL["k"]):
    return BIAS_G + channel_conductance(GATE_V, k, CHANNEL["vth"], CHANNEL["n"], CHANNEL["theta"])


def test_conductance_law_recovered():
    fit = fit_conductance(GATE_V, measured_conductance())
    assert fit["k"] == pytest.approx(CHANNEL["k"], rel=0.01)
    assert fit["vth"] == pytest.approx(CHANNEL["vth"], abs=0.005)
    assert fit["n"] == pytest.approx(CHANNEL["n"], rel=0.02)
    assert fit["theta"] == pytest.approx(CHANNEL["theta"], rel=0.02)


def test_conductance_twice_as_large_doubles_k():
    fit = fit_conductance(GATE_V, BIAS_G + 2 * (measured_conductance() - BIAS_G))
    assert fit["k"] == pytest.approx(2 * CHANNEL["k"], rel=0.01)


def test_conductance_points_in_either_order():
    forward = fit_conductance(GATE_V, measured_conductance())
    backward = fit_conductance(GATE_V[::-1], measured_conductance()[::-1])
    assert backward["k"] == pytest.approx(forward["k"], rel=1e-6)


@pytest.mark.parametrize("damage", ["nan", "no_zero", "falling", "short"])
def test_conductance_garbled_fails(damage):
    gate_v, conductance = GATE_V.copy(), measured_conductance()
    if damage == "nan":
        conductance[5] = math.nan
    elif damage == "no_zero":
        gate_v, conductance = gate_v[1:], conductance[1:]
    elif damage == "falling":
        conductance[-1] = conductance[-3]
    else:
        gate_v, conductance = gate_v[:3], conductance[:3]
    with pytest.raises(MeasureError):
        fit_conductance(gate_v, conductance)


# capacitance against voltage

def test_capacitance_law_recovered():
    voltage = np.array([-0.4, 0.0, 0.4, 0.8, 1.2, 1.6, 2.0])
    c0, c1, c2 = fit_capacitance(voltage, 128e-15 - 9e-15 * voltage + 2e-15 * voltage ** 2, 2.0)
    assert c0 == pytest.approx(128e-15, rel=1e-6)
    assert c1 == pytest.approx(-9e-15, rel=1e-6)
    assert c2 == pytest.approx(2e-15, rel=1e-6)


def test_capacitance_turning_negative_fails():
    voltage = np.array([0.0, 0.5, 1.0, 1.5, 2.0])
    with pytest.raises(MeasureError):
        fit_capacitance(voltage, 100e-15 - 80e-15 * voltage + 10e-15 * voltage ** 2, 2.0)


# one-shot width law and the calibrated code

def test_width_law_and_code():
    codes = np.array([24, 16, 8, 0])
    width0, step = fit_width_law(codes, 28.8e-9 + 4.7e-9 * codes)
    assert width0 == pytest.approx(28.8e-9, rel=1e-6)
    assert step == pytest.approx(4.7e-9, rel=1e-6)
    assert calibrated_code(width0, step, 64.1e-9) == 8
    assert calibrated_code(width0, step, 30e-9) == 1
    assert calibrated_code(width0, step, 20e-9) == 0


def test_width_equal_to_settling_time_is_not_enough():
    assert calibrated_code(30e-9, 5e-9, 50e-9) == 5


@pytest.mark.parametrize("codes, widths", [
    ([0, 8, 16], [30e-9, 60e-9, 50e-9]),
    ([0, 8, 40], [30e-9, 60e-9, 90e-9]),
    ([0, 8, 16], [30e-9, math.nan, 90e-9]),
])
def test_width_law_garbled_fails(codes, widths):
    with pytest.raises(MeasureError):
        fit_width_law(codes, widths)


def test_no_code_long_enough_fails():
    with pytest.raises(MeasureError):
        calibrated_code(30e-9, 5e-9, 200e-9)


# gate networks

def figures_of(gate):
    """The block figures that a gate network with these time constants gives, timed from its step."""
    taus = (gate["tau_common"], gate["tau_bypassed"], gate["tau_gate"])
    time = np.linspace(0.0, 4e-6, 40001)
    rise = gate_response(VDDH, VDDH, taus[0], 1.0, taus[2], 0.0, 0.0, time, gate["tau_drive"])
    fall_time = np.linspace(0.0, 300e-9, 30001)
    drive, _, fall = gate_response(0.0, VDDH, *taus, gate["follower_vth"], 1.0, fall_time, gate["tau_drive"],
                                   nodes=True)
    held = gate_response(VDDH, VDDH, *taus, gate["follower_vth"], 1.0, np.linspace(0.0, 300e-9, 601),
                         gate["tau_drive"])[-1]
    return {
        "common_rise": float(np.interp(0.632 * VDDH, rise, time)),
        "bypassed_fall": float(np.interp(-0.368 * VDDH, -fall, fall_time)),
        "held": float(held),
        "drive_time": fall_time[::10],
        "drive_v": drive[::10],
    }


def fit_figures(gate, figures):
    return fit_gate_network(VDDH, gate["tau_gate"], figures["common_rise"], figures["bypassed_fall"],
                            figures["held"], figures["drive_time"], figures["drive_v"])


@pytest.mark.parametrize("scale", [1.0, 2.0])
def test_gate_network_recovered(scale):
    gate = dict(GATE, tau_bypassed=scale * GATE["tau_bypassed"])
    fit = fit_figures(gate, figures_of(gate))
    assert fit["tau_bypassed"] == pytest.approx(gate["tau_bypassed"], rel=0.01)
    assert fit["tau_drive"] == pytest.approx(gate["tau_drive"], rel=0.01)
    assert fit["tau_common"] == pytest.approx(gate["tau_common"], rel=0.01)
    assert fit["follower_vth"] == pytest.approx(gate["follower_vth"], abs=0.01)


def test_weaker_drive_leaves_bypassed_constant():
    figures = figures_of(GATE)
    weak = dict(GATE, tau_drive=2.0 * GATE["tau_drive"])
    weak_figures = figures_of(weak)
    assert weak_figures["bypassed_fall"] > figures["bypassed_fall"] + 10e-9
    fit = fit_figures(weak, weak_figures)
    assert fit["tau_bypassed"] == pytest.approx(GATE["tau_bypassed"], rel=0.01)
    assert fit["tau_drive"] == pytest.approx(weak["tau_drive"], rel=0.01)


def test_gate_network_fall_slower_than_common_fails():
    figures = figures_of(GATE)
    with pytest.raises(MeasureError):
        fit_gate_network(VDDH, 6e-9, 30e-9, 40e-9, 2.6, figures["drive_time"], figures["drive_v"])


def test_gate_network_held_above_vddh_fails():
    figures = figures_of(GATE)
    with pytest.raises(MeasureError):
        fit_gate_network(VDDH, 6e-9, 1.4e-6, 34e-9, 3.4, figures["drive_time"], figures["drive_v"])


@pytest.mark.parametrize("damage", ["short", "starts_low", "nan"])
def test_gate_network_garbled_drive_fails(damage):
    figures = figures_of(GATE)
    drive_time, drive_v = figures["drive_time"].copy(), figures["drive_v"].copy()
    if damage == "short":
        drive_time, drive_v = drive_time[:50], drive_v[:50]
    elif damage == "starts_low":
        drive_v = drive_v - 1.0
    else:
        drive_v[20] = math.nan
    with pytest.raises(MeasureError):
        fit_gate_network(VDDH, GATE["tau_gate"], figures["common_rise"], figures["bypassed_fall"], figures["held"],
                         drive_time, drive_v)


# loss settling

def settling_tone(tau, start, final=0.3, depth=0.2):
    time = np.arange(0.0, 2e-6, 1.0 / (32 * F0))
    amplitude = final * (1.0 - depth * np.exp(-np.maximum(time - start, 0.0) / tau))
    amplitude = np.where(time < start, 0.5 * final, amplitude)
    return time, amplitude * np.sin(2 * np.pi * F0 * time), final


@pytest.mark.parametrize("tau", [100e-9, 200e-9])
def test_loss_settle_known_answer(tau):
    time, rf, final = settling_tone(tau, 40e-9)
    expected = tau * math.log(0.2 / (1.0 - 10 ** (-0.1 / 20)))
    assert loss_settle_time(time, rf, F0, final, 40e-9) == pytest.approx(expected, rel=0.01)


def test_loss_not_settled_at_end_fails():
    time, rf, final = settling_tone(2e-6, 40e-9)
    with pytest.raises(MeasureError):
        loss_settle_time(time, rf, F0, final, 40e-9)


# parameter file

def test_parameters_round_trip(tmp_path):
    path = tmp_path / "model_params.json"
    write_parameters(path, {"series_k": 0.135, "code": 8})
    assert read_parameters(path) == {"series_k": 0.135, "code": 8}
    card = model_card("fit", {"series_k": 0.135, "code": 8}, ["series_k"])
    assert card.splitlines() == [".model fit trsw_spdt", "+ series_k=0.135"]


def test_parameters_garbled_fail(tmp_path):
    with pytest.raises(MeasureError):
        read_parameters(CASES / "model_params_garbled.json")
    with pytest.raises(MeasureError):
        write_parameters(tmp_path / "bad.json", {"series_k": math.nan})
    with pytest.raises(MeasureError):
        model_card("fit", {"series_k": 0.135}, ["series_k", "series_vth"])
