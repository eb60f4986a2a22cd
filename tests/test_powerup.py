import math
import sys
from pathlib import Path

import numpy as np
import pytest

import benchfiles

from trsw_measures import CODE_BITS, MeasureError
from trsw_measures.powerup import BIAS_WINDOW, POWERUP_COLUMNS, PULSE_SEARCH, powerup_figures, read_powerup

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import powerup_run  # noqa: E402

VDD = 1.8
VDDH = 3.3
RELEASE = 1.6e-6
PERIOD = 100e-9
TAU = 30e-9
SETTLE = TAU * math.log(10.0)
TRIALS = ((16, 110e-9), (8, 62e-9), (12, 78e-9), (10, 71e-9), (9, 66e-9))
CODE = 10
CYCLES = 34
EDGE_AFTER = 1.6e-6
BIAS = 0.7012


def step(t, at, low, high, edge=1e-9):
    """A logic edge whose 50% point is at `at`."""
    return np.interp(t, [at - edge / 2, at + edge / 2], [low, high])


def pulses(t, rises, widths):
    out = np.zeros_like(t)
    for rise, width in zip(rises, widths):
        out += step(t, rise, 0.0, VDD) - step(t, rise + width, 0.0, VDD)
    return out


def powerup_table(macro=70.2e-9, same=70.1e-9, below=65.5e-9, code=CODE, cal_err=0, bias_slope=0.0, edge=True):
    """A table as one power-up run writes it, with every answer known.

    The supplies ramp up before the reset is released, five trials run the replica from 0 V
    towards START's high level, and one control edge after CAL_DONE fires the macro's pulse and
    both copies. The bias line sits at BIAS and moves at bias_slope (V/s) from CAL_DONE on.
    """
    first_clock = 0.137e-6
    clock_times = first_clock + PERIOD * np.arange(80)
    done = clock_times[clock_times > RELEASE][CYCLES - 1] + 2e-9
    stop = done + EDGE_AFTER + 0.3e-6
    t = np.arange(0.0, stop, 0.2e-9)

    table = {"time": t}
    table["vdd18"] = np.interp(t, [0.0, 10e-9, 60e-9, 1.0], [0.0, 0.0, VDD, VDD])
    table["vddh"] = np.interp(t, [0.0, 0.51e-6, 0.56e-6, 1.0], [0.0, 0.0, VDDH, VDDH])
    phase = np.mod(t - first_clock, PERIOD)
    table["clk"] = np.where((t > first_clock) & (phase < PERIOD / 2), VDD, 0.0)
    table["rst_n"] = step(t, RELEASE, 0.0, VDD)
    table["cal_done"] = step(t, done, 0.0, VDD)
    table["cal_err"] = step(t, done - 5e-9, 0.0, VDD * cal_err)
    table["xdut.xcal.xos.pbias"] = BIAS + bias_slope * np.maximum(t - done, 0.0)

    # trials, each starting the replica from 0 V, then the settled code
    pulse = np.zeros_like(t)
    start = np.zeros_like(t)
    replica = np.zeros_like(t)
    shown = np.zeros_like(t, dtype=int)
    for index, (trial, width) in enumerate(TRIALS):
        rise = RELEASE + 300e-9 + index * 600e-9
        pulse += pulses(t, [rise], [width])
        start += step(t, rise + 1e-9, 0.0, VDDH) - step(t, rise + width + 1e-9, 0.0, VDDH)
        launch = rise + 1e-9
        held = (t > launch) & (t < rise + 500e-9)
        replica = np.where(held, VDDH * (1.0 - np.exp(-(t - launch) / TAU)), replica)
        shown = np.where(t > rise - 100e-9, trial, shown)
    shown = np.where(t > done - 5e-9, code, shown)
    for index, name in enumerate(CODE_BITS):
        table[name] = VDD * ((shown >> (len(CODE_BITS) - 1 - index)) & 1).astype(float)

    # control up once after calibration
    at = done + EDGE_AFTER
    table["ctrl"] = step(t, at, 0.0, VDD) if edge else np.zeros_like(t)
    launch = [at + 3e-9]
    table["xdut.pulse"] = pulse + pulses(t, launch, [macro])
    table["xdut.xcal.start"] = start
    table["xdut.xcal.xrep.rep"] = replica
    table["pulse_same"] = pulses(t, launch, [same])
    table["pulse_below"] = pulses(t, launch, [below])
    return table


def test_known_figures():
    figures = powerup_figures(powerup_table())
    assert figures["code"] == CODE
    assert figures["cal_err"] == 0
    assert figures["cycles"] == CYCLES
    assert figures["settle"] == pytest.approx(SETTLE, rel=0.01)
    assert figures["width"] == pytest.approx(70.2e-9, abs=0.02e-9)
    assert figures["width_below"] == pytest.approx(65.5e-9, abs=0.02e-9)
    assert figures["excess"] == pytest.approx(70.2e-9 - SETTLE, abs=0.1e-9)
    assert figures["shortfall"] == pytest.approx(SETTLE - 65.5e-9, abs=0.1e-9)
    assert figures["copy_error"] == pytest.approx(0.1e-9, abs=0.02e-9)
    assert figures["bias_drift"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("macro, below", [(70.0e-9, 66.5e-9), (72.0e-9, 64.0e-9)])
def test_margins_in_both_orders(macro, below):
    figures = powerup_figures(powerup_table(macro=macro, same=macro, below=below))
    excess = macro - SETTLE
    shortfall = SETTLE - below
    assert excess != pytest.approx(shortfall, abs=0.5e-9)
    assert figures["excess"] == pytest.approx(excess, abs=0.1e-9)
    assert figures["shortfall"] == pytest.approx(shortfall, abs=0.1e-9)


@pytest.mark.parametrize("same", [70.9e-9, 69.5e-9])
def test_copy_error_in_both_directions(same):
    figures = powerup_figures(powerup_table(macro=70.2e-9, same=same))
    assert figures["copy_error"] == pytest.approx(0.7e-9, abs=0.02e-9)


def test_short_code_gives_a_negative_excess():
    figures = powerup_figures(powerup_table(macro=61.9e-9, same=61.9e-9, below=57.5e-9, code=8))
    assert figures["code"] == 8
    assert figures["excess"] == pytest.approx(61.9e-9 - SETTLE, abs=0.1e-9)
    assert figures["excess"] < 0.0


@pytest.mark.parametrize("slope", [2e3, -0.5e3])
def test_bias_drift_over_the_window(slope):
    figures = powerup_figures(powerup_table(bias_slope=slope))
    expected = abs(slope) * (BIAS_WINDOW - PULSE_SEARCH)
    assert figures["bias_drift"] == pytest.approx(expected, rel=0.01)


def test_calibration_error_is_reported():
    assert powerup_figures(powerup_table(cal_err=1))["cal_err"] == 1


def test_missing_control_edge_fails():
    with pytest.raises(MeasureError, match="no rise"):
        powerup_figures(powerup_table(edge=False))


def test_missing_column_fails():
    table = powerup_table()
    del table["pulse_below"]
    with pytest.raises(MeasureError, match="pulse_below"):
        powerup_figures(table)


@pytest.mark.parametrize("kind", ["truncated", "garbled"])
def test_damaged_file_fails(tmp_path, kind):
    path = benchfiles.write_table(tmp_path / "powerup.txt", powerup_table(), ["time", *POWERUP_COLUMNS])
    assert powerup_figures(read_powerup(path))["code"] == CODE
    benchfiles.damage(path, kind)
    with pytest.raises(MeasureError):
        powerup_figures(read_powerup(path))


# the runner's power-up sequences

@pytest.mark.parametrize("order, first, second", [("vddh_first", "th", "t18"), ("vdd18_first", "t18", "th")])
def test_supply_order_and_release(order, first, second):
    params = {name: float(value) for name, value in powerup_run.timing(order, 2e-6).items()}
    assert params[second] - params[first] == pytest.approx(powerup_run.ORDER_GAP)
    assert params["trst"] - (params[second] + powerup_run.RAMP) == pytest.approx(2e-6)
    assert params["tedge"] - params["trst"] == pytest.approx(powerup_run.EDGE_DELAY)
    assert params["stop"] - params["tedge"] == pytest.approx(powerup_run.PULSE_SPAN)
