import math
from functools import lru_cache

import numpy as np
import pytest

import benchfiles

from trsw_measures import (BYPASSES, COMPRESSION_COLUMNS, STACK_NODES, MeasureError, available_dbm, compression_figures, dbm,
                           delivered_dbm, device_stress, junction_current, junction_forward, level_powers,
                           nearest_level, read_compression)

F0 = 2e9
STEP = 20e-9
SETTLE = 10e-9
LOAD_OHM = 50.0
LEVELS_DBM = (0.0, 10.0, 12.0, 15.0, 16.0, 18.0, 20.0, 22.0, 24.0, 26.0, 28.0, 30.0, 32.0)

SMALL_GAIN_DB = -1.0
KNEE_DBM = 18.0
COMPRESSION_SLOPE = 0.4
WELL_DEPTH_V = 3.3
REFERENCE_SLOPE = 2e-4


def gain_db(pin):
    return SMALL_GAIN_DB - COMPRESSION_SLOPE * max(0.0, pin - KNEE_DBM)


def hd2_dbc(pin):
    return -40.0 - pin


def emf_peak(pin):
    return math.sqrt(8.0 * LOAD_OHM * 1e-3 * 10.0 ** (pin / 10.0))


def load_peak(pout):
    return math.sqrt(2.0 * LOAD_OHM * 1e-3 * 10.0 ** (pout / 10.0))


def window(t, level):
    return (t >= level * STEP + SETTLE) & (t <= (level + 1) * STEP)


@lru_cache(maxsize=None)
def sweep_table(levels=LEVELS_DBM):
    """A table as the compression bench writes it, with every answer known.

    Over the 20 dBm level the worst diffusion junction is 0.55 V forward on xbyhrx's middle
    device, the worst well junction 0.2 V on xbystx's follower, the largest drain-source voltage
    2 V on xbyhtx and the largest gate voltage 4.5 V on xbysrx. The last level holds larger
    values that the 20 dBm level pick must leave out.
    """
    t = np.arange(0.0, len(levels) * STEP + 1e-12, 20e-12)
    phase = 2.0 * np.pi * F0 * t
    level_index = np.minimum((t // STEP).astype(int), len(levels) - 1)

    emf = np.array([emf_peak(pin) for pin in levels])
    fundamental = np.array([load_peak(pin + gain_db(pin)) for pin in levels])
    harmonic = fundamental * 10.0 ** (np.array([hd2_dbc(pin) for pin in levels]) / 20.0)
    table = {
        "time": t,
        "amp": emf[level_index],
        "ant": (fundamental[level_index] * np.sin(phase + 0.4)
                + harmonic[level_index] * np.sin(2.0 * phase + 1.1)),
        "refb": 0.9 * t / t[-1],
    }
    table["vrefs#branch"] = REFERENCE_SLOPE * table["refb"]

    # every stack idle, wells high
    for bypass, common in BYPASSES.items():
        for name in STACK_NODES:
            table[f"xcore.{bypass}.{name}"] = np.zeros_like(t)
        table[f"xcore.{bypass}.dnwb"] = np.full_like(t, WELL_DEPTH_V)
        table[f"xcore.{common}"] = np.zeros_like(t)

    # known worst cases over the 20 dBm level
    if 20.0 in levels:
        stress = window(t, levels.index(20.0))
        table["xcore.xbyhrx.bb2"] = np.where(stress, 0.45 + 0.1 * np.sin(phase), 0.0)
        table["xcore.xbystx.bbv"] = np.where(stress, 0.3, 0.0)
        table["xcore.xbystx.dnwb"] = np.where(stress, 0.1, WELL_DEPTH_V)
        table["xcore.xbyhtx.xdrawn.x0"] = np.where(stress, 1.0 + np.sin(phase), 0.0)
        table["xcore.xbysrx.xdrawn.gb3"] = np.where(stress, 4.5, 0.0)

    # larger values on the last level only
    last = window(t, len(levels) - 1)
    table["xcore.xbyhrx.bb2"] = np.where(last, 0.8, table["xcore.xbyhrx.bb2"])
    table["xcore.xbyhtx.xdrawn.x2"] = np.where(last, -3.0, 0.0)

    for values in table.values():
        values.setflags(write=False)
    return table


def write_table(path, table, columns=None, rows=None):
    return benchfiles.write_table(path, table, ["time"] + (columns or COMPRESSION_COLUMNS), rows)


def run_post(folder):
    return benchfiles.run_post("compression_post.py", folder)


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


# sweep

def test_powers_of_each_level():
    table = sweep_table()
    pin, pout = level_powers(table["time"], table["amp"], table["ant"], F0, STEP, SETTLE, len(LEVELS_DBM))
    assert pin == pytest.approx(list(LEVELS_DBM), abs=1e-6)
    assert pout == pytest.approx([level + gain_db(level) for level in LEVELS_DBM], abs=0.01)


def test_known_figures():
    figures = compression_figures(sweep_table(), F0, STEP, SETTLE, len(LEVELS_DBM))
    assert figures["gain_small"] == pytest.approx(-1.0, abs=0.01)
    assert figures["gain_20dbm"] == pytest.approx(-1.8, abs=0.01)
    assert figures["ip1db"] == pytest.approx(20.5, abs=0.05)
    assert figures["hd2_15dbm"] == pytest.approx(-55.0, abs=0.2)
    assert figures["junction_forward"] == pytest.approx(0.55, abs=1e-3)
    assert figures["junction_current"] == pytest.approx(0.55 * REFERENCE_SLOPE, rel=2e-3)
    assert figures["well_forward"] == pytest.approx(0.2, abs=1e-9)
    assert figures["vds_max"] == pytest.approx(2.0, abs=5e-3)
    assert figures["vg_max"] == pytest.approx(4.5, abs=1e-9)


def test_record_ending_before_the_last_level():
    table = sweep_table()
    rows = int(np.searchsorted(table["time"], (len(LEVELS_DBM) - 0.5) * STEP))
    short = {name: values[:rows] for name, values in table.items()}
    with pytest.raises(MeasureError, match="before the last level"):
        compression_figures(short, F0, STEP, SETTLE, len(LEVELS_DBM))


@pytest.mark.parametrize("target, moved", [(15.0, 14.8), (20.0, 19.8)])
def test_missing_level_fails(target, moved):
    levels = tuple(moved if level == target else level for level in LEVELS_DBM)
    with pytest.raises(MeasureError, match=f"no {target:g} dBm level"):
        compression_figures(sweep_table(levels), F0, STEP, SETTLE, len(levels))


def test_nearest_level():
    assert nearest_level([0.0, 15.05, 20.0], 15.0) == 1
    assert nearest_level([0.0, 15.0, 20.0], 20.0) == 2
    with pytest.raises(MeasureError):
        nearest_level([0.0, 15.2, 20.0], 15.0)
    with pytest.raises(MeasureError):
        nearest_level([], 15.0)


def test_table_without_a_column_fails():
    table = {name: values for name, values in sweep_table().items() if name != "xcore.xbyhrx.bbv"}
    with pytest.raises(MeasureError, match="xbyhrx.bbv"):
        compression_figures(table, F0, STEP, SETTLE, len(LEVELS_DBM))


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


# junction current from the reference ramp

def test_junction_current_on_the_ramp():
    bias = np.linspace(0.0, 0.9, 10)
    current = 1e-9 * np.exp(bias / 0.05)
    assert junction_current(bias, current, 0.5) == pytest.approx(1e-9 * math.exp(10.0), rel=1e-6)
    assert junction_current(bias, current, 0.55) == pytest.approx(
        (1e-9 * math.exp(10.0) + 1e-9 * math.exp(12.0)) / 2.0, rel=1e-6)


def test_junction_current_below_the_ramp_is_zero():
    bias = np.linspace(0.1, 0.9, 81)
    assert junction_current(bias, 1e-3 * bias, 0.05) == 0.0
    assert junction_current(bias, 1e-3 * bias, -0.4) == 0.0


def test_junction_current_beyond_the_ramp_fails():
    bias = np.linspace(0.0, 0.9, 91)
    with pytest.raises(MeasureError, match="beyond"):
        junction_current(bias, 1e-3 * bias, 0.95)


def test_junction_current_from_a_falling_ramp_fails():
    bias = np.linspace(0.9, 0.0, 91)
    with pytest.raises(MeasureError, match="does not rise"):
        junction_current(bias, 1e-3 * bias, 0.5)


# damaged files

def test_file_round_trip(tmp_path):
    table = read_compression(write_table(tmp_path / "compression.txt", sweep_table()))
    assert compression_figures(table, F0, STEP, SETTLE, len(LEVELS_DBM))["ip1db"] == pytest.approx(20.5, abs=0.05)


def test_missing_column(tmp_path):
    columns = [name for name in COMPRESSION_COLUMNS if name != "refb"]
    path = write_table(tmp_path / "compression.txt", sweep_table(), columns)
    with pytest.raises(MeasureError, match="refb"):
        read_compression(path)


def test_truncated_inside_a_row(tmp_path):
    path = write_table(tmp_path / "compression.txt", sweep_table())
    lines = path.read_text().splitlines(keepends=True)
    middle = len(lines) // 2
    path.write_text("".join(lines[:middle]) + " ".join(lines[middle].split()[:3]) + "\n")
    with pytest.raises(MeasureError, match="fields"):
        read_compression(path)


def test_truncated_between_rows(tmp_path):
    table = sweep_table()
    rows = int(np.searchsorted(table["time"], (len(LEVELS_DBM) - 1) * STEP))
    path = write_table(tmp_path / "compression.txt", table, rows=rows)
    with pytest.raises(MeasureError, match="before the last level"):
        compression_figures(read_compression(path), F0, STEP, SETTLE, len(LEVELS_DBM))


def test_garbled_value(tmp_path):
    path = write_table(tmp_path / "compression.txt", sweep_table())
    lines = path.read_text().splitlines()
    lines[700] = lines[700].replace("e", "#", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="not a number"):
        read_compression(path)


# the bench's post script

def test_post_script_figures(tmp_path):
    write_table(tmp_path / "compression.txt", sweep_table())
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    names = [line.split(" = ")[0] for line in lines]
    assert names == ["gain_small_db", "gain_20dbm_db", "bypass_junction_fwd_v", "bypass_junction_ua",
                     "bypass_well_fwd_v", "bypass_vds_max_v", "bypass_vg_max_v", "hd2_15dbm_dbc", "ip1db_dbm"]
    values = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in lines}
    assert values["gain_20dbm_db"] == pytest.approx(-1.8, abs=0.01)
    assert values["bypass_junction_ua"] == pytest.approx(110.0, rel=2e-3)
    assert values["hd2_15dbm_dbc"] == pytest.approx(-55.0, abs=0.2)
    assert values["ip1db_dbm"] == pytest.approx(20.5, abs=0.05)


@pytest.mark.parametrize("damage", ["missing", "truncated", "garbled"])
def test_post_script_fails_clearly(tmp_path, damage):
    if damage != "missing":
        benchfiles.damage(write_table(tmp_path / "compression.txt", sweep_table()), damage)
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.startswith("compression_post: ")
    assert "compression.txt" in result.stderr
