import math
from functools import lru_cache

import numpy as np
import pytest

import benchfiles

from trsw_measures import (BYPASSES, COMPRESSION_COLUMNS, SMALL_SIGNAL_COLUMNS, STACK_NODES, MeasureError,
                           available_dbm, compression_figures, dbm, delivered_dbm, device_stress, drift_name,
                           junction_current, junction_forward, read_compression, read_small_signal)
from trsw_measures.compression import REFERENCE_COLUMNS, held_compression_figures, read_reference

F0 = 2e9
HOLD = 550e-9
STEP = 25e-12
LOAD_OHM = 50.0
LEVELS_DBM = (15.0, 20.0, 24.0)

SMALL_GAIN_DB = -1.0
KNEE_DBM = 18.0
COMPRESSION_SLOPE = 0.25
WELL_DEPTH_V = 3.3
REFERENCE_SLOPE = 2e-4
SLOW = {"gate": ["xcore.gsc_rx", "xcore.ghc_tx"], "pwell": ["xcore.xthrx.bs1", "xcore.xbysrx.bb2"],
        "dnwell": ["xcore.xthrx.dnws"]}


def gain_db(pin):
    return SMALL_GAIN_DB - COMPRESSION_SLOPE * max(0.0, pin - KNEE_DBM)


def hd2_dbc(pin):
    return -40.0 - pin


def emf_peak(pin):
    return math.sqrt(8.0 * LOAD_OHM * 1e-3 * 10.0 ** (pin / 10.0))


def load_peak(pout):
    return math.sqrt(2.0 * LOAD_OHM * 1e-3 * 10.0 ** (pout / 10.0))


@lru_cache(maxsize=None)
def held_table(level, drift_mv=0.0):
    """One held level as the compression bench writes it, with every answer known.

    At 20 dBm the worst diffusion junction is 0.55 V forward on xbyhrx's middle device, the worst
    well junction 0.2 V on xbystx's follower, the largest drain-source voltage 2 V on xbyhtx and
    the largest gate voltage 4.5 V on xbysrx, each over the last 50 ns only; larger values before
    that must be left out. The off series common gate node drifts by drift_mv over the run, and
    by a tenth of it at 24 dBm.
    """
    t = np.arange(0.0, HOLD + STEP / 2, STEP)
    phase = 2.0 * np.pi * F0 * t
    fundamental = load_peak(level + gain_db(level))
    harmonic = fundamental * 10.0 ** (hd2_dbc(level) / 20.0)
    table = {
        "time": t,
        "amp": np.full_like(t, emf_peak(level)),
        "ant": fundamental * np.cos(phase + 0.4) + harmonic * np.cos(2.0 * phase + 1.1),
    }
    for bypass, common in BYPASSES.items():
        for name in STACK_NODES:
            table[f"xcore.{bypass}.{name}"] = np.zeros_like(t)
        table[f"xcore.{bypass}.dnwb"] = np.full_like(t, WELL_DEPTH_V)
        table[f"xcore.{common}"] = np.zeros_like(t)
    for throw in ("xthtx", "xthrx"):
        for well in ("bs1", "bs2", "bs3", "bs4", "dnws", "bh1", "bh2", "bh3", "bh4", "dnwh"):
            table[f"xcore.{throw}.{well}"] = np.full_like(t, 3.3 if well.startswith("dnw") else 0.0)

    for name in ("tx", "rx", "xcore.xthrx.xdrawn.ns1", "xcore.xthrx.xdrawn.ns2", "xcore.xthrx.xdrawn.ns3",
                 "xcore.xthtx.xdrawn.nh1", "xcore.xthtx.xdrawn.nh2", "xcore.xthtx.xdrawn.nh3"):
        table[name] = np.zeros_like(t)
    # the off series p-wells: the first 0.1 V below the antenna's low half, the second 0.6 V
    # over its grounded terminals at the peaks
    table["xcore.xthrx.bs1"] = np.minimum(table["ant"], 0.0) - 0.1
    table["xcore.xthrx.bs2"] = 0.5 + 0.1 * np.cos(phase)

    slope = 1e-3 * drift_mv * (0.1 if level == 24.0 else 1.0) / HOLD
    table["xcore.gsc_rx"] = 0.4 + slope * t + 0.05 * np.cos(phase)

    if level == 20.0:
        late = t >= HOLD - 50e-9
        table["xcore.xbyhrx.bb2"] = np.where(late, 0.45 + 0.1 * np.sin(phase), 0.8)
        table["xcore.xbystx.bbv"] = np.where(late, 0.3, 0.0)
        table["xcore.xbystx.dnwb"] = np.where(late, 0.1, WELL_DEPTH_V)
        table["xcore.xbyhtx.xdrawn.x0"] = np.where(late, 1.0 + np.sin(phase), 0.0)
        table["xcore.xbyhtx.xdrawn.x2"] = np.where(late, 0.0, -3.0)
        table["xcore.xbysrx.xdrawn.gb3"] = np.where(late, 4.5, 0.0)
    for values in table.values():
        values.setflags(write=False)
    return table


@lru_cache(maxsize=None)
def small_table():
    t = np.arange(0.0, 30e-9 + STEP / 2, STEP)
    return {"time": t, "amp": np.full_like(t, emf_peak(0.0)),
            "ant": load_peak(gain_db(0.0)) * np.cos(2.0 * np.pi * F0 * t)}


@lru_cache(maxsize=None)
def reference_table():
    bias = np.linspace(0.0, 0.9, 451)
    table = {"v-sweep": bias, "refb": bias, "vrefs#branch": REFERENCE_SLOPE * bias}
    for values in table.values():
        values.setflags(write=False)
    return table


def held(drift_mv=0.0, levels=LEVELS_DBM):
    return {level: held_table(level, drift_mv) for level in levels}


def write_runs(folder, drift_mv=0.0):
    benchfiles.write_table(folder / "compression_0.txt", small_table(), ["time"] + SMALL_SIGNAL_COLUMNS)
    for level, table in held(drift_mv).items():
        benchfiles.write_table(folder / f"compression_{level:g}.txt", table, ["time"] + COMPRESSION_COLUMNS)
    benchfiles.write_table(folder / "reference.txt", reference_table(), ["v-sweep"] + REFERENCE_COLUMNS)
    return folder


# power levels

def test_available_power_of_a_matched_source():
    assert available_dbm(2.0, 50.0) == pytest.approx(10.0, abs=1e-9)
    assert available_dbm(emf_peak(15.0)) == pytest.approx(15.0, abs=1e-9)


def test_power_delivered_to_the_load():
    assert delivered_dbm(1.0, 50.0) == pytest.approx(10.0, abs=1e-9)
    assert delivered_dbm(1.0, 100.0) == pytest.approx(7.0, abs=0.02)


def test_no_level_for_zero_power():
    assert dbm(1e-3) == pytest.approx(0.0, abs=1e-12)
    with pytest.raises(MeasureError):
        dbm(0.0)
    with pytest.raises(MeasureError):
        dbm(float("nan"))


# held levels

def test_known_figures():
    figures = compression_figures(small_table(), held(3.0), reference_table(), F0, SLOW)
    assert figures["gain_small"] == pytest.approx(-1.0, abs=0.01)
    assert figures["gain"][20.0] == pytest.approx(-1.5, abs=0.01)
    assert figures["gain"][24.0] == pytest.approx(-2.5, abs=0.01)
    # 1 dB down between 20 and 24 dBm: 0.5 dB at 20, 1.5 dB at 24
    assert figures["ip1db"] == pytest.approx(22.0, abs=0.05)
    assert figures["hd2_15dbm"] == pytest.approx(-55.0, abs=0.1)
    assert figures["junction_forward"] == pytest.approx(0.55, abs=1e-3)
    assert figures["junction_current"] == pytest.approx(0.55 * REFERENCE_SLOPE, rel=2e-3)
    assert figures["well_forward"] == pytest.approx(0.2, abs=1e-9)
    assert figures["vds_max"] == pytest.approx(2.0, abs=5e-3)
    assert figures["vg_max"] == pytest.approx(4.5, abs=1e-9)


def test_drift_is_the_worst_level_of_each_node():
    figures = compression_figures(small_table(), held(3.0), reference_table(), F0, SLOW)
    # 3 mV over the run, read between windows 495 ns apart
    assert figures["drift"]["xcore.gsc_rx"] == pytest.approx(3e-3 * 495 / 550, abs=2e-5)
    assert figures["drift_kind"]["gate"] == pytest.approx(3e-3 * 495 / 550, abs=2e-5)
    assert figures["drift_kind"]["pwell"] == pytest.approx(0.0, abs=1e-6)


def test_falling_drift_counts_by_its_size():
    figures = compression_figures(small_table(), held(-3.0), reference_table(), F0, SLOW)
    assert figures["drift"]["xcore.gsc_rx"] == pytest.approx(-3e-3 * 495 / 550, abs=2e-5)
    assert figures["drift_kind"]["gate"] == pytest.approx(3e-3 * 495 / 550, abs=2e-5)


def test_compression_beyond_the_held_levels_is_a_lower_bound():
    figures = compression_figures(small_table(), held(levels=(15.0, 20.0)), reference_table(), F0, SLOW)
    assert figures["ip1db"] == pytest.approx(20.0, abs=1e-6)
    assert figures["ip1db_bound"]
    assert not compression_figures(small_table(), held(), reference_table(), F0, SLOW)["ip1db_bound"]


@pytest.mark.parametrize("level", [15.0, 20.0])
def test_missing_level_fails(level):
    runs = {key: value for key, value in held().items() if key != level}
    with pytest.raises(MeasureError, match=f"no run held at {level:g} dBm"):
        compression_figures(small_table(), runs, reference_table(), F0, SLOW)


def test_level_at_the_wrong_power_fails():
    runs = dict(held())
    runs[20.0] = dict(runs[20.0], amp=np.full_like(runs[20.0]["time"], emf_peak(19.7)))
    with pytest.raises(MeasureError, match="19.70 dBm available"):
        compression_figures(small_table(), runs, reference_table(), F0, SLOW)


def test_held_run_shorter_than_the_drift_span_fails():
    runs = dict(held())
    keep = runs[24.0]["time"] <= 400e-9
    runs[24.0] = {name: values[keep] for name, values in runs[24.0].items()}
    with pytest.raises(MeasureError, match="shorter"):
        compression_figures(small_table(), runs, reference_table(), F0, SLOW)


def test_off_well_forward_bias():
    wells = compression_figures(small_table(), held(), reference_table(), F0, SLOW)["off_wells"]
    assert set(wells) == {15.0, 20.0}
    assert wells[15.0]["rx_series1"] == pytest.approx(-0.1, abs=1e-9)
    assert wells[15.0]["rx_series2"] == pytest.approx(0.6, abs=1e-6)
    assert wells[20.0]["tx_shunt4"] == pytest.approx(0.0, abs=1e-12)


def test_drift_names():
    assert drift_name("xcore.xthrx.bs1") == "drift_thrx_bs1_mv"
    assert drift_name("xcore.gsc_rx") == "drift_gsc_rx_mv"
    assert drift_name("xbstx.dnwb") == "drift_bstx_dnwb_mv"


# bypass junctions and device voltages

def flat(value):
    return np.full(4, value, dtype=float)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_junction_in_both_orders(order):
    bodies = [flat(0.3), flat(0.5)]
    drains = [flat(0.0), flat(0.0)]
    sources = [flat(0.0), flat(0.1)]
    pick = list(order)
    forward, _ = junction_forward([drains[i] for i in pick], [sources[i] for i in pick],
                                  [bodies[i] for i in pick], flat(3.3))
    assert forward == pytest.approx(0.5)


def test_junction_sign_is_body_minus_side():
    # drain and source 0.5 V above the body are reverse biased
    forward, _ = junction_forward([flat(0.7)], [flat(0.7)], [flat(0.2)], flat(3.3))
    assert forward == pytest.approx(-0.5)
    forward, _ = junction_forward([flat(0.7)], [flat(0.1)], [flat(0.2)], flat(3.3))
    assert forward == pytest.approx(0.1)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_well_junction_in_both_orders(order):
    bodies = [flat(0.4), flat(0.9)]
    pick = list(order)
    _, well = junction_forward([flat(0.0)] * 2, [flat(0.0)] * 2, [bodies[i] for i in pick], flat(0.6))
    assert well == pytest.approx(0.3)


def test_well_below_the_substrate():
    _, well = junction_forward([flat(0.0)], [flat(0.0)], [flat(-1.0)], flat(-0.25))
    assert well == pytest.approx(0.25)
    _, well = junction_forward([flat(0.0)], [flat(0.0)], [flat(0.0)], flat(3.3))
    assert well == pytest.approx(-3.3)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_drain_source_voltage_in_both_orders(order):
    drains = [flat(1.2), flat(-0.4)]
    sources = [flat(0.0), flat(1.6)]
    pick = list(order)
    vds, _ = device_stress([drains[i] for i in pick], [sources[i] for i in pick],
                           [flat(0.0)] * 2, [flat(0.0)] * 2)
    assert vds == pytest.approx(2.0)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_gate_voltage_in_both_orders(order):
    gates = [flat(3.0), flat(4.0)]
    bodies = [flat(0.0), flat(-1.0)]
    pick = list(order)
    _, vg = device_stress([flat(2.0)] * 2, [flat(1.0)] * 2, [gates[i] for i in pick],
                          [bodies[i] for i in pick])
    assert vg == pytest.approx(5.0)


def test_gate_voltage_in_both_directions():
    _, vg = device_stress([flat(0.0)], [flat(0.0)], [flat(-3.5)], [flat(0.0)])
    assert vg == pytest.approx(3.5)


# junction current from the reference sweep

def test_junction_current_on_the_sweep():
    bias = np.linspace(0.0, 0.9, 10)
    current = 1e-9 * np.exp(bias / 0.05)
    assert junction_current(bias, current, 0.5) == pytest.approx(1e-9 * math.exp(10.0), rel=1e-6)
    assert junction_current(bias, current, 0.55) == pytest.approx(
        (1e-9 * math.exp(10.0) + 1e-9 * math.exp(12.0)) / 2.0, rel=1e-6)


def test_junction_current_below_the_sweep_is_zero():
    bias = np.linspace(0.1, 0.9, 81)
    assert junction_current(bias, 1e-3 * bias, 0.05) == 0.0
    assert junction_current(bias, 1e-3 * bias, -0.4) == 0.0


def test_junction_current_beyond_the_sweep_fails():
    bias = np.linspace(0.0, 0.9, 91)
    with pytest.raises(MeasureError, match="beyond"):
        junction_current(bias, 1e-3 * bias, 0.95)


def test_junction_current_from_a_falling_sweep_fails():
    bias = np.linspace(0.9, 0.0, 91)
    with pytest.raises(MeasureError, match="does not rise"):
        junction_current(bias, 1e-3 * bias, 0.5)


# damaged files

def test_files_round_trip(tmp_path):
    lines = dict(held_compression_figures(write_runs(tmp_path, 3.0), LEVELS_DBM, SLOW))
    assert float(lines["ip1db_dbm"]) == pytest.approx(22.0, abs=0.05)
    assert float(lines["hd2_dbc"]) == pytest.approx(-55.0, abs=0.1)
    assert float(lines["bypass_junction_ua"]) == pytest.approx(110.0, rel=2e-3)
    assert float(lines["drift_gate_mv"]) == pytest.approx(2.7, abs=0.02)
    assert float(lines["drift_gsc_rx_mv"]) == pytest.approx(2.7, abs=0.02)


def test_missing_column(tmp_path):
    columns = [name for name in COMPRESSION_COLUMNS if name != "xcore.gsc_rx"]
    path = benchfiles.write_table(tmp_path / "compression_20.txt", held_table(20.0), ["time"] + columns)
    with pytest.raises(MeasureError, match="xcore.gsc_rx"):
        read_compression(path)


def test_missing_reference_column(tmp_path):
    path = benchfiles.write_table(tmp_path / "reference.txt", reference_table(), ["v-sweep", "refb"])
    with pytest.raises(MeasureError, match="vrefs#branch"):
        read_reference(path)


def test_missing_reference_sweep_fails(tmp_path):
    write_runs(tmp_path)
    (tmp_path / "reference.txt").unlink()
    with pytest.raises(MeasureError, match="reference.txt: no such file"):
        held_compression_figures(tmp_path, LEVELS_DBM, SLOW)


@pytest.mark.parametrize("kind", ["truncated", "garbled"])
def test_damaged_held_table_fails(tmp_path, kind):
    write_runs(tmp_path)
    benchfiles.damage(tmp_path / "compression_20.txt", kind)
    with pytest.raises(MeasureError, match="compression_20.txt"):
        held_compression_figures(tmp_path, LEVELS_DBM, SLOW)


def test_missing_run_fails(tmp_path):
    write_runs(tmp_path)
    (tmp_path / "compression_0.txt").unlink()
    with pytest.raises(MeasureError, match="compression_0.txt: no such file"):
        held_compression_figures(tmp_path, LEVELS_DBM, SLOW)


def test_truncated_small_signal_table_fails(tmp_path):
    write_runs(tmp_path)
    benchfiles.damage(tmp_path / "compression_0.txt", "truncated")
    with pytest.raises(MeasureError):
        read_small_signal(tmp_path / "compression_0.txt")
