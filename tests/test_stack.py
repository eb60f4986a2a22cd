import numpy as np
import pytest

import benchfiles

from trsw_measures import MeasureError
from trsw_measures.stack import STACK_COLUMNS, THRESHOLD_COLUMNS, held_stack_figures, stack_figures

F0 = 2e9
HOLD = 550e-9
STEP = 25e-12
SLOW = {"gate": ["gsc_rx", "ghc_tx"], "pwell": ["xrx.bs1", "xtx.bh1"], "dnwell": ["xrx.dnws"]}

# thresholds of 0.8 V at zero body bias falling 0.5 V per volt of forward body bias, in both references
BODY = np.arange(-1.0, 0.901, 0.05)
VTH_ZERO = 0.8
VTH_SLOPE = -0.5


def sweep():
    gate = np.arange(0.0, 1.5001, 0.002)
    body = np.repeat(BODY, len(gate))
    gates = np.tile(gate, len(BODY))
    threshold = VTH_ZERO + VTH_SLOPE * np.minimum(body, 0.9)
    series = -250e-6 * 10.0 ** (10.0 * (gates - threshold))
    shunt = -72e-6 * 10.0 ** (10.0 * (gates - threshold))
    return {"v-sweep": gates, "v(bref)": body, "v(gref)": gates, "vdser#branch": series, "vdshu#branch": shunt}


def held(worst="series", gate_drift_mv=0.0):
    """An off series stack at the antenna and an off shunt stack at the transmit port, every device
    with 0.5 V of margin but one: the second of the named stack, whose p-well rises 0.6 V over its
    lower terminal at the peaks while its gate rises 0.4 V over it, 0.1 V of margin."""
    t = np.arange(0.0, HOLD + STEP / 2, STEP)
    swing = np.cos(2 * np.pi * F0 * t)
    table = {"time": t, "amp": np.full_like(t, 6.32)}
    for name in STACK_COLUMNS[1:]:
        table[name] = np.zeros_like(t)
    table["gsc_rx"] = 0.1 + 1e-3 * gate_drift_mv * t / HOLD
    table["xrx.dnws"] = np.full_like(t, 3.63)
    for prefix, nodes in (("series", ["ant", "xrx.xdrawn.ns1", "xrx.xdrawn.ns2", "xrx.xdrawn.ns3", "rx"]),
                          ("shunt", ["tx", "xtx.xdrawn.nh1", "xtx.xdrawn.nh2", "xtx.xdrawn.nh3"])):
        # terminals swing together above ground, so each device sees its gate and body alone
        for node in nodes:
            table[node] = 1.0 + swing
        gates = ["xrx.xdrawn.gs", "xtx.xdrawn.gh"][prefix == "shunt"]
        bodies = ["xrx.bs", "xtx.bh"][prefix == "shunt"]
        for index in range(1, 5):
            table[f"{gates}{index}"] = 1.0 + swing + 0.3
            table[f"{bodies}{index}"] = 1.0 + swing
        if prefix == "shunt":
            table["xtx.xdrawn.gh4"] = np.full_like(t, 0.3)
            table["xtx.bh4"] = np.zeros_like(t)
        if prefix == worst:
            peak = np.maximum(swing, 0.0)
            table[f"{gates}2"] = 1.0 + swing + 0.4 * peak
            table[f"{bodies}2"] = 1.0 + swing + 0.6 * peak
    return table


def test_worst_device_in_the_series_stack():
    figures = stack_figures(held("series"), sweep(), SLOW)
    assert figures["vth_margin"] == pytest.approx(0.1, abs=2e-3)
    assert figures["margins"]["series"][1][1] == pytest.approx(0.6, abs=1e-3)
    assert figures["margins"]["shunt"][1][0] == pytest.approx(0.5, abs=2e-3)


def test_worst_device_in_the_shunt_stack():
    figures = stack_figures(held("shunt"), sweep(), SLOW)
    assert figures["vth_margin"] == pytest.approx(0.1, abs=2e-3)
    assert figures["margins"]["series"][1][0] == pytest.approx(0.5, abs=2e-3)


def test_shunt_stack_ends_on_ground():
    # the shunt's last device has ground as its lower terminal, 1 V under its swinging drain's low
    table = dict(held("series"))
    table["xtx.xdrawn.gh4"] = np.full_like(table["time"], 0.2)
    table["xtx.bh4"] = np.zeros_like(table["time"])
    figures = stack_figures(table, sweep(), SLOW)
    assert figures["margins"]["shunt"][3][0] == pytest.approx(0.6, abs=2e-3)


def test_thresholds_at_zero_bias():
    figures = stack_figures(held(), sweep(), SLOW)
    assert figures["vth_zero_bias"]["series"] == pytest.approx(0.8, abs=1e-3)
    assert figures["vth_zero_bias"]["shunt"] == pytest.approx(0.8, abs=1e-3)


def test_gate_drift():
    figures = stack_figures(held(gate_drift_mv=-5.0), sweep(), SLOW)
    assert figures["drift"]["gsc_rx"] == pytest.approx(-5e-3 * 495 / 550, abs=2e-5)
    assert figures["drift_kind"]["gate"] == pytest.approx(5e-3 * 495 / 550, abs=2e-5)


def test_missing_column_fails():
    table = {name: values for name, values in held().items() if name != "xrx.bs3"}
    with pytest.raises(MeasureError, match="xrx.bs3"):
        stack_figures(table, sweep(), SLOW)


def write_run(folder):
    benchfiles.write_table(folder / "stack_20.txt", held(), ["time"] + STACK_COLUMNS + ["xrx.dnws"])
    benchfiles.write_table(folder / "threshold_20.txt", sweep(), ["v-sweep"] + THRESHOLD_COLUMNS)
    return folder


def test_files_round_trip(tmp_path):
    lines = dict(held_stack_figures(write_run(tmp_path), 20, SLOW))
    assert float(lines["vth_margin_v"]) == pytest.approx(0.1, abs=2e-3)
    assert float(lines["vbs_peak_v"]) == pytest.approx(0.6, abs=1e-3)


@pytest.mark.parametrize("name", ["stack_20.txt", "threshold_20.txt"])
@pytest.mark.parametrize("kind", ["truncated", "garbled"])
def test_damaged_tables_fail(tmp_path, name, kind):
    write_run(tmp_path)
    benchfiles.damage(tmp_path / name, kind)
    with pytest.raises(MeasureError):
        held_stack_figures(tmp_path, 20, SLOW)
