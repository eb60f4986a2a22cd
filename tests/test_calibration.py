import math
from functools import lru_cache

import numpy as np
import pytest

import benchfiles

from trsw_measures import (CALIBRATION_COLUMNS, CODE_BITS, MeasureError, calibration_figures, calibration_margins,
                           calibration_trials, clock_edges, code_at, read_calibration)

VDD = 1.8
VDDH = 3.3
CLOCK_PERIOD = 100e-9
RELEASE = 301e-9

TAU = 30e-9
WIDTH_STEP = 3e-9
SEARCH = (16, 8, 12, 14, 13)
SETTLED_CODE = 13
START_DELAY = 1e-9
TRIAL_SPACING = 900e-9
HOLD_RELEASE = 600e-9


def width_of(code, offset):
    return offset + WIDTH_STEP * code


def ramp(t, points):
    times, values = zip(*points)
    return np.interp(t, times, values)


def step(t, at, low, high, edge=1e-9):
    """A logic edge whose 50% point is at `at`."""
    return np.interp(t, [at - edge / 2, at + edge / 2], [low, high])


@lru_cache(maxsize=None)
def calibration_table(offset=32.5e-9, tau=TAU, trials=SEARCH, code=SETTLED_CODE, cycles=50,
                      period=CLOCK_PERIOD, start_level=VDDH, cal_err=0):
    """A table as the calibration bench writes it, with every answer known.

    Each trial's replica charges from START's own 50% point towards START's high level and
    jumps above that level well after the strobe, so the waveform's peak is never its final value.
    """
    first_clock = 37e-9
    clock_times = first_clock + period * np.arange(int(20e-6 / period))
    after_release = clock_times[clock_times > RELEASE]
    done = after_release[cycles - 1] + 2e-9
    stop = done + 500e-9
    t = np.arange(0.0, stop, 0.2e-9)

    table = {"time": t}
    clock = np.zeros_like(t)
    for edge in clock_times[clock_times < stop]:
        clock = np.maximum(clock, ramp(t, [(0.0, 0.0), (edge, 0.0), (edge + 1e-9, VDD),
                                           (edge + period / 2, VDD), (edge + period / 2 + 1e-9, 0.0),
                                           (1.0, 0.0)]))
    table["clk"] = clock
    table["rst_n"] = step(t, RELEASE, 0.0, VDD, edge=2e-9)
    table["cal_done"] = step(t, done + 0.5e-9, 0.0, VDD)
    table["cal_err"] = step(t, done - 5e-9, 0.0, VDD * cal_err)

    # trials, then the settled code
    pulse = np.zeros_like(t)
    start = np.zeros_like(t)
    replica = np.zeros_like(t)
    shown = np.full_like(t, 31 - code, dtype=int)
    for index, trial in enumerate(trials):
        rise = RELEASE + 400e-9 + index * TRIAL_SPACING
        width = width_of(trial, offset)
        pulse += step(t, rise, 0.0, VDD) - step(t, rise + width, 0.0, VDD)
        start += (ramp(t, [(0.0, 0.0), (rise + START_DELAY, 0.0), (rise + START_DELAY + 1e-9, start_level),
                           (1.0, start_level)])
                  - step(t, rise + width + START_DELAY + 0.5e-9, 0.0, start_level))
        launch = rise + START_DELAY + 1e-9 * (VDDH / 2) / start_level
        held = (t > launch) & (t < rise + HOLD_RELEASE)
        replica = np.where(held, start_level * (1.0 - np.exp(-(t - launch) / tau)), replica)
        kick = (t > rise + 300e-9) & (t < rise + 320e-9)
        replica = np.where(kick, start_level + 0.4, replica)
        shown = np.where(t > rise - 100e-9, trial, shown)
    shown = np.where(t > done - 5e-9, code, shown)
    table["pulse"] = pulse
    table["xcal.start"] = start
    table["xcal.xrep.rep"] = replica
    for index, name in enumerate(CODE_BITS):
        table[name] = VDD * ((shown >> (len(CODE_BITS) - 1 - index)) & 1).astype(float)

    table["vdd18"] = np.full_like(t, VDD)
    table["vddh"] = np.full_like(t, VDDH)
    for values in table.values():
        values.setflags(write=False)
    return table


def trial_list(table):
    time = table["time"]
    return calibration_trials(time, table["pulse"], table["xcal.start"], table["xcal.xrep.rep"],
                              [table[name] for name in CODE_BITS], VDD, VDDH, RELEASE, time[-1])


def write_table(path, table, columns=None, rows=None):
    return benchfiles.write_table(path, table, ["time"] + (columns or CALIBRATION_COLUMNS), rows)


def run_post(folder):
    return benchfiles.run_post("calibration_post.py", folder)


def flat_bits(code, points=11):
    return [np.full(points, VDD * ((code >> (4 - index)) & 1)) for index in range(5)]


# code decoding

@pytest.mark.parametrize("code", [13, 1, 6, 22, 30])
def test_code_most_significant_bit_first(code):
    t = np.linspace(0.0, 1e-6, 11)
    assert code_at(t, flat_bits(code), VDD / 2, 0.5e-6) == code


def test_code_read_at_the_given_time():
    t = np.linspace(0.0, 1e-6, 1001)
    early = np.where(t < 0.5e-6, VDD, 0.0)
    late = VDD - early
    bits = [early, late, late, early, late]
    assert code_at(t, bits, VDD / 2, 0.2e-6) == 0b10010
    assert code_at(t, bits, VDD / 2, 0.8e-6) == 0b01101


def test_code_outside_the_record_fails():
    t = np.linspace(0.0, 1e-6, 11)
    with pytest.raises(MeasureError, match="outside"):
        code_at(t, flat_bits(13), VDD / 2, 1.1e-6)
    with pytest.raises(MeasureError):
        code_at(t, [], VDD / 2, 0.5e-6)


# trials on the waveform

def test_trials_codes_widths_and_settling():
    trials = trial_list(calibration_table())
    settle = TAU * math.log(10.0)
    assert [trial["code"] for trial in trials] == list(SEARCH)
    for trial in trials:
        assert trial["width"] == pytest.approx(width_of(trial["code"], 32.5e-9), abs=0.01e-9)
        if trial["code"] == 8:
            assert trial["settle"] is None
        else:
            assert trial["settle"] == pytest.approx(settle, rel=0.01)


def test_threshold_from_the_start_level():
    # START high at 3 V while VDDH is 3.3 V, and the replica's peak above both
    trials = trial_list(calibration_table(start_level=3.0))
    assert trials[0]["settle"] == pytest.approx(TAU * math.log(10.0), rel=0.01)


def test_crossing_after_the_strobe_gives_no_settling_time():
    # the replica reaches 90% 70.6 ns after the pulse rises, and a crossing up to 5 ns after
    # the strobe still counts
    offset = 27e-9
    trials = trial_list(calibration_table(offset=offset, trials=(12, 13, 14)))
    assert [trial["code"] for trial in trials] == [12, 13, 14]
    assert trials[0]["settle"] is None
    assert trials[1]["settle"] is not None
    assert trials[2]["settle"] == pytest.approx(TAU * math.log(10.0), rel=0.01)


# clock edges

def clock(t, period, first=37e-9):
    phase = np.mod(t - first, period)
    return np.where(phase < period / 2, VDD, 0.0)


def test_clock_edges_counted_once():
    t = np.arange(0.0, 6e-6, 1e-9)
    assert clock_edges(t, clock(t, 100e-9), VDD / 2, 301e-9, 5.3e-6) == 50


def test_clock_edges_of_a_slower_clock():
    t = np.arange(0.0, 6e-6, 1e-9)
    assert clock_edges(t, clock(t, 200e-9), VDD / 2, 301e-9, 5.3e-6) == 25


def test_cycles_in_the_figures():
    assert calibration_figures(calibration_table())["cycles"] == 50
    assert calibration_figures(calibration_table(cycles=44, period=2 * CLOCK_PERIOD))["cycles"] == 44


# margins

@pytest.mark.parametrize("offset", [32.5e-9, 30.5e-9])
def test_known_figures_in_both_orders(offset):
    figures = calibration_figures(calibration_table(offset=offset))
    settle = TAU * math.log(10.0)
    excess = width_of(SETTLED_CODE, offset) - settle
    shortfall = settle - width_of(SETTLED_CODE - 1, offset)
    assert excess != pytest.approx(shortfall, abs=1e-9)
    assert figures["code"] == SETTLED_CODE
    assert figures["cal_err"] == 0
    assert figures["settle"] == pytest.approx(settle, rel=0.01)
    assert figures["excess"] == pytest.approx(excess, abs=0.05e-9)
    assert figures["shortfall"] == pytest.approx(shortfall, abs=0.05e-9)
    assert figures["step"] == pytest.approx(WIDTH_STEP, abs=0.01e-9)
    assert figures["step_margin"] == pytest.approx(min(excess, shortfall) / WIDTH_STEP, abs=0.02)
    assert list(figures["widths"]) == sorted(SEARCH)


def test_calibration_error_is_reported():
    assert calibration_figures(calibration_table(cal_err=1))["cal_err"] == 1


def trial(code, width, settle=None):
    return {"code": code, "width": width, "settle": settle}


@pytest.mark.parametrize("below, above", [(70e-9, 75e-9), (69e-9, 73e-9)])
def test_margins_in_both_orders(below, above):
    margins = calibration_margins([trial(12, below, 72e-9), trial(13, above)], 13)
    excess = above - 72e-9
    shortfall = 72e-9 - below
    assert margins["excess"] == pytest.approx(excess)
    assert margins["shortfall"] == pytest.approx(shortfall)
    assert margins["step"] == pytest.approx(above - below)
    assert margins["step_margin"] == pytest.approx(min(excess, shortfall) / (above - below))


def test_no_step_margin_without_a_step():
    margins = calibration_margins([trial(12, 74e-9, 72e-9), trial(13, 71e-9)], 13)
    assert margins["excess"] == pytest.approx(-1e-9)
    assert margins["step_margin"] is None


def test_repeated_code_keeps_its_last_trial():
    margins = calibration_margins([trial(13, 60e-9), trial(12, 70e-9, 72e-9), trial(13, 75e-9)], 13)
    assert margins["excess"] == pytest.approx(3e-9)


def test_settled_code_never_tried_fails():
    with pytest.raises(MeasureError, match="settled code 13 was never tried"):
        calibration_margins([trial(12, 70e-9, 72e-9), trial(14, 78e-9, 72e-9)], 13)
    with pytest.raises(MeasureError, match="never tried"):
        calibration_figures(calibration_table(trials=(16, 8, 12, 14, 15)))


def test_code_below_never_tried_fails():
    with pytest.raises(MeasureError, match="code below"):
        calibration_margins([trial(13, 75e-9, 72e-9), trial(11, 67e-9, 72e-9)], 13)
    with pytest.raises(MeasureError, match="code below"):
        calibration_figures(calibration_table(trials=(16, 8, 14, 13)))


def test_no_settling_time_fails():
    with pytest.raises(MeasureError, match="never reached 90%"):
        calibration_margins([trial(12, 70e-9), trial(13, 75e-9)], 13)
    with pytest.raises(MeasureError, match="never reached 90%"):
        calibration_figures(calibration_table(tau=60e-9))


def test_table_without_a_column_fails():
    table = {name: values for name, values in calibration_table().items() if name != "xcal.xrep.rep"}
    with pytest.raises(MeasureError, match="xcal.xrep.rep"):
        calibration_figures(table)


# damaged files

def test_file_round_trip(tmp_path):
    table = read_calibration(write_table(tmp_path / "calibration.txt", calibration_table()))
    assert calibration_figures(table)["code"] == SETTLED_CODE


def test_missing_column(tmp_path):
    columns = [name for name in CALIBRATION_COLUMNS if name != "xcal.start"]
    path = write_table(tmp_path / "calibration.txt", calibration_table(), columns)
    with pytest.raises(MeasureError, match="xcal.start"):
        read_calibration(path)


def test_truncated_inside_a_row(tmp_path):
    path = write_table(tmp_path / "calibration.txt", calibration_table())
    text = path.read_text()
    path.write_text(text[: len(text) // 2 + 29])
    with pytest.raises(MeasureError, match="fields"):
        read_calibration(path)


def test_record_ending_before_cal_done(tmp_path):
    table = calibration_table()
    rows = int(np.searchsorted(table["time"], RELEASE + 4.0e-6))
    path = write_table(tmp_path / "calibration.txt", table, rows=rows)
    with pytest.raises(MeasureError, match="rise"):
        calibration_figures(read_calibration(path))


def test_garbled_value(tmp_path):
    path = write_table(tmp_path / "calibration.txt", calibration_table())
    lines = path.read_text().splitlines()
    lines[900] = lines[900].replace("e", "#", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="not a number"):
        read_calibration(path)


# the bench's post script

def test_post_script_figures(tmp_path):
    write_table(tmp_path / "calibration.txt", calibration_table())
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    names = [line.split(" = ")[0] for line in lines]
    assert names == ["cycles", "code", "cal_err", "settle_ns", "excess_ns", "shortfall_ns", "step_margin",
                     "width_code8_ns", "width_code12_ns", "width_code13_ns", "width_code14_ns", "width_code16_ns"]
    values = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in lines}
    assert values["cycles"] == 50
    assert values["code"] == SETTLED_CODE
    assert values["settle_ns"] == pytest.approx(30.0 * math.log(10.0), rel=0.01)
    assert values["width_code13_ns"] == pytest.approx(71.5, abs=0.01)


@pytest.mark.parametrize("damage", ["missing", "truncated", "garbled"])
def test_post_script_fails_clearly(tmp_path, damage):
    if damage != "missing":
        benchfiles.damage(write_table(tmp_path / "calibration.txt", calibration_table()), damage)
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.startswith("calibration_post: ")
    assert "calibration.txt" in result.stderr
