import math
from functools import lru_cache

import numpy as np
import pytest

import benchfiles

from trsw_measures import (CODE_BITS, SWITCHING_COLUMNS, MeasureError, calibration_cycles, crossing,
                           read_switching, settled_bit, settled_code, switching_figures, value_at)

F0 = 2e9
VDD = 1.8
VDDH = 3.3
CLOCK_PERIOD = 100e-9

RELEASE = 301e-9
FINAL_TX = 0.29
FINAL_RX = 0.28
LEAK = 0.01
ANT_DRIVE = 0.3
GATE_TAU = 30e-9
OFFGOING_TAU = 40e-9
PULSE_WIDTH = 70e-9


def expected_turn_on(tau, final):
    return tau * math.log((final - LEAK) / (0.1 * final))


def ramp(t, points):
    times, values = zip(*points)
    return np.interp(t, times, values)


def step(t, at, low, high, edge=1e-9):
    """A logic edge whose 50% point is at `at`."""
    return np.interp(t, [at - edge / 2, at + edge / 2], [low, high])


def rising_envelope(t, at, tau, final):
    return np.where(t > at, LEAK + (final - LEAK) * (1.0 - np.exp(-(t - at) / tau)), LEAK)


@lru_cache(maxsize=None)
def switching_table(tau_tx=30e-9, tau_rx=45e-9, code=13, cycles=28, period=CLOCK_PERIOD, cal_err=0,
                    done_rises=True, inverted=False):
    """A table as the switching bench writes it, with every answer known."""
    first_clock = 37e-9
    clock_edges = first_clock + period * np.arange(int(12e-6 / period))
    after_release = clock_edges[clock_edges > RELEASE]
    done = after_release[cycles - 1] + 2e-9
    tx_edge = done + 600e-9
    rx_edge = tx_edge + 1.5e-6
    stop = rx_edge + 450e-9

    # a coarse grid, and a fine, slightly uneven one wherever the rf runs
    rng = np.random.default_rng(11)
    pieces = [np.arange(0.0, stop, 1e-9)]
    for edge in (tx_edge, rx_edge):
        steps = rng.uniform(0.5, 1.5, int(510e-9 * F0 * 16))
        pieces.append(edge - 110e-9 + np.cumsum(steps) * 510e-9 / steps.sum())
    t = np.unique(np.concatenate(pieces + [[stop]]))
    t = t[np.concatenate([[True], np.diff(t) > 1e-13])]

    table = {"time": t}
    phase = 2.0 * np.pi * F0 * t
    in_tx = (t > tx_edge - 110e-9) & (t < tx_edge + 400e-9)
    in_rx = (t > rx_edge - 110e-9) & (t < rx_edge + 400e-9)

    # clock, reset, calibration outputs
    clock = np.zeros_like(t)
    for edge in clock_edges:
        clock = np.maximum(clock, ramp(t, [(0.0, 0.0), (edge, 0.0), (edge + 1e-9, VDD),
                                           (edge + period / 2, VDD), (edge + period / 2 + 1e-9, 0.0),
                                           (1.0, 0.0)]))
    table["clk"] = clock
    table["rst_n"] = step(t, RELEASE, 0.0, VDD, edge=2e-9)
    table["cal_done"] = step(t, done + 0.5e-9, 0.0, VDD) if done_rises else np.zeros_like(t)
    table["cal_err"] = step(t, done - 5e-9, 0.0, VDD * cal_err)
    for index, name in enumerate(CODE_BITS):
        value = (code >> (len(CODE_BITS) - 1 - index)) & 1
        # the complement of the code until CAL_DONE
        table[name] = step(t, done - 5e-9, VDD * (1 - value), VDD * value)

    # control, high selects TX
    control = step(t, tx_edge, 0.0, VDD) - step(t, rx_edge, 0.0, VDD)
    table["ctrl"] = VDD - control if inverted else control

    # rf at both windows, the reference core settled in each state
    tx_envelope = rising_envelope(t, tx_edge, tau_tx, FINAL_TX)
    rx_envelope = rising_envelope(t, rx_edge, tau_rx, FINAL_RX)
    table["ant"] = (in_tx * tx_envelope * np.sin(phase + 0.3)
                    + in_rx * ANT_DRIVE * np.sin(phase - 0.2))
    table["refant"] = (in_tx * FINAL_TX * np.sin(phase + 0.3)
                       + in_rx * ANT_DRIVE * np.sin(phase - 0.2))
    table["rx"] = in_tx * 0.004 * np.sin(phase + 1.0) + in_rx * rx_envelope * np.sin(phase + 0.7)
    table["refrx"] = in_tx * 0.004 * np.sin(phase + 1.0) + in_rx * FINAL_RX * np.sin(phase + 0.7)

    # bypass pulses: two trials, then one at each edge
    pulse = np.zeros_like(t)
    for start, width in [(RELEASE + 450e-9, 300e-9), (RELEASE + 1.5e-6, 150e-9),
                         (tx_edge + 3e-9, PULSE_WIDTH), (rx_edge + 3e-9, PULSE_WIDTH)]:
        pulse += step(t, start, 0.0, VDD) - step(t, start + width, 0.0, VDD)
    table["xdut.pulse"] = pulse

    # series gates of both throws
    since_tx = np.maximum(t - tx_edge, 0.0)
    since_rx = np.maximum(t - rx_edge, 0.0)
    rising = VDDH * (1.0 - np.exp(-since_tx / GATE_TAU))
    falling = VDDH * np.exp(-since_tx / OFFGOING_TAU)
    table["xdut.xcore.gsc_tx"] = np.where(t < rx_edge, rising, VDDH * np.exp(-since_rx / GATE_TAU))
    table["xdut.xcore.gsc_rx"] = np.where(t < rx_edge, falling,
                                          VDDH * (1.0 - np.exp(-since_rx / GATE_TAU)))
    table["level18"] = np.full_like(t, VDD)
    for values in table.values():
        values.setflags(write=False)
    return table


def edges(table):
    tx_edge = crossing(table["time"], table["ctrl"], VDD / 2, "rise")
    return tx_edge, crossing(table["time"], table["ctrl"], VDD / 2, "fall", tx_edge)


def write_table(path, table, columns=None, rows=None):
    return benchfiles.write_table(path, table, ["time"] + (columns or SWITCHING_COLUMNS + ["clk"]), rows, digits=10)


def run_post(folder):
    return benchfiles.run_post("switching_post.py", folder)


# known answers

def test_known_figures():
    table = switching_table()
    figures = switching_figures(table, F0, CLOCK_PERIOD)
    tx_edge, _ = edges(table)
    ton_tx = expected_turn_on(30e-9, FINAL_TX)
    ton_rx = expected_turn_on(45e-9, FINAL_RX)

    assert figures["cycles"] == 28
    assert figures["code"] == 13
    assert figures["cal_err"] == 0
    assert figures["works"] == 1
    assert figures["ton_tx"] == pytest.approx(ton_tx, rel=0.01)
    assert figures["ton_rx"] == pytest.approx(ton_rx, rel=0.01)
    assert figures["ton"] == figures["ton_rx"]

    pulse_end = tx_edge + 3e-9 + PULSE_WIDTH
    assert figures["gate_at_pulse_end"] == pytest.approx(
        VDDH * (1.0 - math.exp(-(pulse_end - tx_edge) / GATE_TAU)), abs=2e-3)
    assert figures["offgoing_gate_at_90"] == pytest.approx(
        VDDH * math.exp(-figures["ton_tx"] / OFFGOING_TAU), abs=2e-3)


def test_cycles_match_the_clock_edges():
    table = switching_table()
    time = table["time"]
    released = crossing(time, table["rst_n"], VDD / 2, "rise")
    done = crossing(time, table["cal_done"], VDD / 2, "rise")
    count = 0
    edge = crossing(time, table["clk"], VDD / 2, "rise", released)
    while edge < done:
        count += 1
        edge = crossing(time, table["clk"], VDD / 2, "rise", edge + 1e-9)
    assert count == 28
    assert calibration_cycles(time, table["rst_n"], table["cal_done"], VDD / 2, CLOCK_PERIOD)[1] == 28


def test_cycles_follow_the_clock_period():
    slow = switching_table(period=2 * CLOCK_PERIOD)
    time = slow["time"]
    assert calibration_cycles(time, slow["rst_n"], slow["cal_done"], VDD / 2, 2 * CLOCK_PERIOD)[1] == 28
    assert calibration_cycles(time, slow["rst_n"], slow["cal_done"], VDD / 2, CLOCK_PERIOD)[1] == 56
    assert switching_figures(slow, F0, 2 * CLOCK_PERIOD)["cycles"] == 28


@pytest.mark.parametrize("code", [13, 1, 6, 22, 31, 0])
def test_code_most_significant_bit_first(code):
    table = switching_table(code=code)
    done = crossing(table["time"], table["cal_done"], VDD / 2, "rise")
    bits = [table[name] for name in CODE_BITS]
    assert settled_code(table["time"], bits, VDD / 2, done + 10e-9) == code


def test_code_from_bits_given_directly():
    t = np.linspace(0.0, 1e-6, 101)
    high = np.full_like(t, VDD)
    low = np.zeros_like(t)
    assert settled_code(t, [low, low, high, high, low], VDD / 2, 0.5e-6) == 6
    assert settled_code(t, [high, low, low, low, low], VDD / 2, 0.5e-6) == 16


def test_code_read_only_after_the_given_time():
    t = np.linspace(0.0, 1e-6, 1001)
    settles = np.where(t < 0.8e-6, VDD, 0.0)
    rises = VDD - settles
    bits = [settles, rises, settles, settles, rises]
    assert settled_code(t, bits, VDD / 2, 0.85e-6) == 9
    assert settled_code(t, bits, VDD / 2, 0.1e-6) == 22


# worst of the two throws

@pytest.mark.parametrize("tau_tx, tau_rx", [(30e-9, 45e-9), (45e-9, 30e-9)])
def test_worst_throw_in_both_orders(tau_tx, tau_rx):
    figures = switching_figures(switching_table(tau_tx=tau_tx, tau_rx=tau_rx), F0, CLOCK_PERIOD)
    assert figures["ton_tx"] == pytest.approx(expected_turn_on(tau_tx, FINAL_TX), rel=0.01)
    assert figures["ton_rx"] == pytest.approx(expected_turn_on(tau_rx, FINAL_RX), rel=0.01)
    assert figures["ton"] == max(figures["ton_tx"], figures["ton_rx"])
    slowest = max(expected_turn_on(tau_tx, FINAL_TX), expected_turn_on(tau_rx, FINAL_RX))
    assert figures["ton"] == pytest.approx(slowest, rel=0.01)


# wrong edges and failed calibration

def test_control_of_the_wrong_polarity_fails():
    with pytest.raises(MeasureError, match="90%"):
        switching_figures(switching_table(inverted=True), F0, CLOCK_PERIOD)


def test_calibration_error_is_reported():
    figures = switching_figures(switching_table(cal_err=1), F0, CLOCK_PERIOD)
    assert figures["cal_err"] == 1
    assert figures["works"] == 0


def test_table_without_a_column_fails():
    table = {name: values for name, values in switching_table().items() if name != "refant"}
    with pytest.raises(MeasureError, match="refant"):
        switching_figures(table, F0, CLOCK_PERIOD)


def test_cal_done_never_rising_fails():
    with pytest.raises(MeasureError, match="cal_done"):
        switching_figures(switching_table(done_rises=False), F0, CLOCK_PERIOD)


def test_reads_past_the_record_fail():
    t = np.linspace(0.0, 1e-6, 101)
    with pytest.raises(MeasureError, match="ends"):
        settled_bit(t, np.full_like(t, VDD), VDD / 2, 1e-6)
    with pytest.raises(MeasureError, match="outside"):
        value_at(t, t, 1.2e-6)
    with pytest.raises(MeasureError):
        settled_code(t, [], VDD / 2, 0.0)


# damaged files

def test_file_round_trip(tmp_path):
    table = read_switching(write_table(tmp_path / "switching.txt", switching_table()))
    assert switching_figures(table, F0, CLOCK_PERIOD)["code"] == 13


def test_missing_column(tmp_path):
    columns = [name for name in SWITCHING_COLUMNS if name != "refrx"]
    path = write_table(tmp_path / "switching.txt", switching_table(), columns)
    with pytest.raises(MeasureError, match="refrx"):
        read_switching(path)


def test_truncated_inside_a_row(tmp_path):
    path = write_table(tmp_path / "switching.txt", switching_table())
    text = path.read_text()
    path.write_text(text[: len(text) // 2 + 37])
    with pytest.raises(MeasureError, match="fields"):
        read_switching(path)


def test_record_ending_before_the_second_edge(tmp_path):
    table = switching_table()
    _, rx_edge = edges(table)
    rows = int(np.searchsorted(table["time"], rx_edge - 50e-9))
    path = write_table(tmp_path / "switching.txt", table, rows=rows)
    with pytest.raises(MeasureError, match="rx edge"):
        switching_figures(read_switching(path), F0, CLOCK_PERIOD)


def test_garbled_value(tmp_path):
    path = write_table(tmp_path / "switching.txt", switching_table())
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e", "#", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="not a number"):
        read_switching(path)


# the bench's post script

def test_post_script_figures(tmp_path):
    write_table(tmp_path / "switching.txt", switching_table())
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    names = [line.split(" = ")[0] for line in lines]
    assert names == ["cycles", "code", "cal_err", "ton_tx_ns", "ton_rx_ns", "ton_ns",
                     "gate_at_pulse_end_v", "offgoing_gate_at_90_v", "works"]
    values = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in lines}
    assert values["cycles"] == 28
    assert values["code"] == 13
    assert values["ton_tx_ns"] == pytest.approx(expected_turn_on(30e-9, FINAL_TX) * 1e9, rel=0.01)
    assert values["ton_ns"] == pytest.approx(expected_turn_on(45e-9, FINAL_RX) * 1e9, rel=0.01)
    assert values["works"] == 1


@pytest.mark.parametrize("damage", ["missing", "truncated"])
def test_post_script_fails_clearly(tmp_path, damage):
    if damage == "truncated":
        benchfiles.damage(write_table(tmp_path / "switching.txt", switching_table()), damage)
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.startswith("switching: ")
    assert "switching.txt" in result.stderr
