import math
from functools import lru_cache

import numpy as np
import pytest

import benchfiles

from trsw_measures import (CODE_BITS, EDGE_COLUMNS, SWITCHING_COLUMNS, MeasureError, calibration_cycles,
                           crossing, excess_loss_db, held_copy, period_mean, read_switching, retrigger_turn_on,
                           settled_amplitude, settled_bit, settled_code, settled_turn_on, switching_figures,
                           value_at)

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
PULSE_DELAY = 3e-9
GATE_RIPPLE = 0.05
HELD_TAU = 25e-9
HELD_TOP = 2.6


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
def switching_table(tau_tx=30e-9, code=13, cycles=28, period=CLOCK_PERIOD, cal_err=0, done_rises=True,
                    inverted=False, receive_moves=True):
    """A whole-switch table as the switching bench writes it, with every answer known."""
    first_clock = 37e-9
    clock_edges = first_clock + period * np.arange(int(12e-6 / period))
    after_release = clock_edges[clock_edges > RELEASE]
    done = after_release[cycles - 1] + 2e-9
    tx_edge = done + 600e-9
    rx_edge = tx_edge + 600e-9
    stop = rx_edge + 520e-9

    # a coarse grid, and a fine, slightly uneven one wherever the rf runs
    rng = np.random.default_rng(11)
    steps = rng.uniform(0.5, 1.5, int(440e-9 * F0 * 16))
    pieces = [np.arange(0.0, stop, 1e-9), tx_edge - 30e-9 + np.cumsum(steps) * 440e-9 / steps.sum(), [stop]]
    t = np.unique(np.concatenate(pieces))
    t = t[np.concatenate([[True], np.diff(t) > 1e-13])]

    table = {"time": t}
    phase = 2.0 * np.pi * F0 * t
    in_tx = (t > tx_edge - 30e-9) & (t < tx_edge + 410e-9)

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

    # rf at the transmit edge only
    tx_envelope = rising_envelope(t, tx_edge, tau_tx, FINAL_TX)
    table["ant"] = in_tx * tx_envelope * np.sin(phase + 0.3)
    table["rx"] = in_tx * 0.004 * np.sin(phase + 1.0)

    # bypass pulses: two trials, then one at each edge
    pulse = np.zeros_like(t)
    for start, width in [(RELEASE + 450e-9, 300e-9), (RELEASE + 1.5e-6, 150e-9),
                         (tx_edge + PULSE_DELAY, PULSE_WIDTH), (rx_edge + PULSE_DELAY, PULSE_WIDTH)]:
        pulse += step(t, start, 0.0, VDD) - step(t, start + width, 0.0, VDD)
    table["xdut.pulse"] = pulse

    # series gates of both throws
    since_tx = np.maximum(t - tx_edge, 0.0)
    since_rx = np.maximum(t - rx_edge, 0.0)
    rising = VDDH * (1.0 - np.exp(-since_tx / GATE_TAU))
    falling = VDDH * np.exp(-since_tx / OFFGOING_TAU)
    ripple = GATE_RIPPLE * np.sin(phase + 0.4) * in_tx
    back = VDDH * (1.0 - np.exp(-since_rx / GATE_TAU)) if receive_moves else np.zeros_like(t)
    table["xdut.xcore.gsc_tx"] = np.where(t < rx_edge, rising, VDDH * np.exp(-since_rx / GATE_TAU)) + ripple
    table["xdut.xcore.gsc_rx"] = np.where(t < rx_edge, falling, back) + ripple
    table["level18"] = np.full_like(t, VDD)
    for values in table.values():
        values.setflags(write=False)
    return table


RECEIVE_EDGE = 40e-9


@lru_cache(maxsize=None)
def receive_table(tau_rx=45e-9):
    """A run of the core and the one-shot from a settled transmit state: control falls at 40 ns."""
    t = np.linspace(0.0, 460e-9, int(460e-9 * F0 * 40) + 1)
    phase = 2.0 * np.pi * F0 * t
    since = np.maximum(t - RECEIVE_EDGE, 0.0)
    table = {"time": t, "ctrl": VDD - step(t, RECEIVE_EDGE, 0.0, VDD)}
    table["pulse"] = (step(t, RECEIVE_EDGE + PULSE_DELAY, 0.0, VDD)
                      - step(t, RECEIVE_EDGE + PULSE_DELAY + PULSE_WIDTH, 0.0, VDD))
    table["rx"] = rising_envelope(t, RECEIVE_EDGE, tau_rx, FINAL_RX) * np.sin(phase + 0.7)
    table["ant"] = ANT_DRIVE * np.sin(phase - 0.2)
    table["xcore.gsc_rx"] = VDDH * (1.0 - np.exp(-since / GATE_TAU)) + GATE_RIPPLE * np.sin(phase + 0.4)
    table["xcore.gsc_tx"] = VDDH * np.exp(-since / OFFGOING_TAU) + GATE_RIPPLE * np.sin(phase + 0.4)
    for values in table.values():
        values.setflags(write=False)
    return table


HELD_EDGE = 20e-9


def held_table(edge="rise"):
    """A held-bypass run: the control edge at 20 ns and the gate rising towards HELD_TOP."""
    t = np.linspace(0.0, 360e-9, 1441)
    control = step(t, HELD_EDGE, 0.0, VDD)
    since = np.maximum(t - HELD_EDGE, 0.0)
    return {"time": t, "ctrl": control if edge == "rise" else VDD - control,
            "gate": HELD_TOP * (1.0 - np.exp(-since / HELD_TAU))}


def held_level_at(delay):
    return HELD_TOP * (1.0 - math.exp(-delay / HELD_TAU))


def held_rise90():
    return -HELD_TAU * math.log(1.0 - 0.9 * (1.0 - math.exp(-300e-9 / HELD_TAU)))


def settled_table(final, phase=0.3):
    t = np.linspace(0.0, 40e-9, 8001)
    return {"time": t, "node": final * np.sin(2.0 * np.pi * F0 * t + phase) + 0.01}


@lru_cache(maxsize=None)
def reference():
    return {
        "final_tx": FINAL_TX,
        "final_rx": FINAL_RX,
        "held_tx": held_copy(held_table("rise"), "gate", VDD / 2, "rise"),
        "held_rx": held_copy(held_table("fall"), "gate", VDD / 2, "fall"),
    }


RETRIGGER_FIRST = 40e-9
RETRIGGER_DELAY = 56e-9
RETRIGGER_OFF_TAU = 20e-9


def retrigger_table(final, tau_on, first_edge="rise", column="rx", off_tau=RETRIGGER_OFF_TAU, stop=400e-9):
    """A retrigger run: the throw on, turned off at the first edge and on again at the second."""
    t = np.linspace(0.0, stop, int(stop * F0 * 40) + 1)
    first = step(t, RETRIGGER_FIRST, 0.0, VDD)
    second = step(t, RETRIGGER_FIRST + RETRIGGER_DELAY, 0.0, VDD)
    control = first - second if first_edge == "rise" else VDD - first + second
    t2 = RETRIGGER_FIRST + RETRIGGER_DELAY
    dropped = final * math.exp(-RETRIGGER_DELAY / off_tau)
    envelope = np.where(t < RETRIGGER_FIRST, final,
                        np.where(t < t2, final * np.exp(-(t - RETRIGGER_FIRST) / off_tau),
                                 final - (final - dropped) * np.exp(-(t - t2) / tau_on)))
    table = {"time": t, "ctrl": control, "pulse": np.zeros_like(t), "ant": np.zeros_like(t),
             "rx": np.zeros_like(t), "xcore.gsc_tx": np.zeros_like(t), "xcore.gsc_rx": np.zeros_like(t)}
    table[column] = envelope * np.sin(2.0 * np.pi * F0 * t + 0.5)
    return table


def expected_retrigger(final, tau_on, off_tau=RETRIGGER_OFF_TAU):
    dropped = final * math.exp(-RETRIGGER_DELAY / off_tau)
    return tau_on * math.log((final - dropped) / (0.1 * final))


def write_run(folder, tau_on_rx=30e-9, tau_on_tx=50e-9):
    """Every table that the switching post script reads."""
    write_table(folder / "switching.txt", switching_table())
    benchfiles.write_table(folder / "receive.txt", receive_table(), ["time", *EDGE_COLUMNS], digits=10)
    for name, final in (("settled_tx.txt", FINAL_TX), ("settled_rx.txt", FINAL_RX)):
        table = settled_table(final)
        column = "ant" if name == "settled_tx.txt" else "rx"
        benchfiles.write_table(folder / name, {"time": table["time"], column: table["node"]}, ["time", column],
                               digits=10)
    for name, edge, column in (("held_tx.txt", "rise", "xcore.gsc_tx"), ("held_rx.txt", "fall", "xcore.gsc_rx")):
        table = held_table(edge)
        throw = "xthtx" if name == "held_tx.txt" else "xthrx"
        gates = [f"xcore.{throw}.xdrawn.gs{index}" for index in range(1, 5)]
        columns = {"time": table["time"], "ctrl": table["ctrl"], column: table["gate"],
                   **{gate: table["gate"] for gate in gates}}
        benchfiles.write_table(folder / name, columns, ["time", "ctrl", column, *gates], digits=10)
    for name, table in (("retrigger_rx.txt", retrigger_table(FINAL_RX, tau_on_rx, "rise", "rx")),
                        ("retrigger_tx.txt", retrigger_table(FINAL_TX, tau_on_tx, "fall", "ant"))):
        benchfiles.write_table(folder / name, table, ["time", *EDGE_COLUMNS], digits=10)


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
    figures = switching_figures(table, receive_table(), reference(), F0, CLOCK_PERIOD)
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

    pulse_end = tx_edge + PULSE_DELAY + PULSE_WIDTH
    assert figures["gate_at_pulse_end"] == pytest.approx(
        VDDH * (1.0 - math.exp(-(pulse_end - tx_edge) / GATE_TAU)), abs=2e-3)
    assert figures["offgoing_gate_at_90"] == pytest.approx(
        max(VDDH * math.exp(-ton_tx / OFFGOING_TAU), VDDH * math.exp(-ton_rx / OFFGOING_TAU)), abs=3e-3)

    # against the copy whose bypass stays on, at the same time after its edge
    after = PULSE_DELAY + PULSE_WIDTH
    gate = VDDH * (1.0 - math.exp(-after / GATE_TAU))
    assert figures["width"] == pytest.approx(PULSE_WIDTH, abs=0.05e-9)
    assert figures["gate_ratio"] == pytest.approx(gate / held_level_at(after), rel=2e-3)
    assert figures["width_over_rise_min"] == pytest.approx(PULSE_WIDTH / held_rise90(), rel=2e-3)
    assert figures["width_over_rise_max"] == pytest.approx(PULSE_WIDTH / held_rise90(), rel=2e-3)
    assert figures["width_spare"] == pytest.approx(PULSE_WIDTH - held_rise90(), abs=0.2e-9)

    # loss above the settled loss, the slower rx edge the worse
    for index, delay in enumerate([100e-9, 400e-9]):
        amplitude = LEAK + (FINAL_RX - LEAK) * (1.0 - math.exp(-delay / 45e-9))
        assert figures["excess_loss"][index] == pytest.approx(20.0 * math.log10(FINAL_RX / amplitude), abs=2e-3)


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
    assert switching_figures(slow, receive_table(), reference(), F0, 2 * CLOCK_PERIOD)["cycles"] == 28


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
    figures = switching_figures(switching_table(tau_tx=tau_tx), receive_table(tau_rx), reference(), F0, CLOCK_PERIOD)
    assert figures["ton_tx"] == pytest.approx(expected_turn_on(tau_tx, FINAL_TX), rel=0.01)
    assert figures["ton_rx"] == pytest.approx(expected_turn_on(tau_rx, FINAL_RX), rel=0.01)
    assert figures["ton"] == max(figures["ton_tx"], figures["ton_rx"])
    slowest = max(expected_turn_on(tau_tx, FINAL_TX), expected_turn_on(tau_rx, FINAL_RX))
    assert figures["ton"] == pytest.approx(slowest, rel=0.01)


# wrong edges and failed calibration

def test_control_of_the_wrong_polarity_fails():
    with pytest.raises(MeasureError, match="tx edge"):
        switching_figures(switching_table(inverted=True), receive_table(), reference(), F0, CLOCK_PERIOD)


def test_calibration_error_is_reported():
    figures = switching_figures(switching_table(cal_err=1), receive_table(), reference(), F0, CLOCK_PERIOD)
    assert figures["cal_err"] == 1
    assert figures["works"] == 0


def test_table_without_a_column_fails():
    table = {name: values for name, values in switching_table().items() if name != "xdut.pulse"}
    with pytest.raises(MeasureError, match="xdut.pulse"):
        switching_figures(table, receive_table(), reference(), F0, CLOCK_PERIOD)


def test_cal_done_never_rising_fails():
    with pytest.raises(MeasureError, match="cal_done"):
        switching_figures(switching_table(done_rises=False), receive_table(), reference(), F0, CLOCK_PERIOD)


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
    assert switching_figures(table, receive_table(), reference(), F0, CLOCK_PERIOD)["code"] == 13


def test_missing_column(tmp_path):
    columns = [name for name in SWITCHING_COLUMNS if name != "rx"]
    path = write_table(tmp_path / "switching.txt", switching_table(), columns)
    with pytest.raises(MeasureError, match="rx"):
        read_switching(path)


def test_truncated_inside_a_row(tmp_path):
    path = write_table(tmp_path / "switching.txt", switching_table())
    text = path.read_text()
    path.write_text(text[: len(text) // 2 + 37])
    with pytest.raises(MeasureError, match="fields"):
        read_switching(path)


def test_record_ending_before_the_receive_check(tmp_path):
    table = switching_table()
    _, rx_edge = edges(table)
    rows = int(np.searchsorted(table["time"], rx_edge + 300e-9))
    path = write_table(tmp_path / "switching.txt", table, rows=rows)
    with pytest.raises(MeasureError, match="gsc_rx|outside"):
        switching_figures(read_switching(path), receive_table(), reference(), F0, CLOCK_PERIOD)


def test_receive_that_does_not_move_fails_works():
    figures = switching_figures(switching_table(receive_moves=False), receive_table(), reference(), F0,
                                CLOCK_PERIOD)
    assert figures["receive_switched"] == 0
    assert figures["works"] == 0
    assert switching_figures(switching_table(), receive_table(), reference(), F0, CLOCK_PERIOD)["works"] == 1


def test_garbled_value(tmp_path):
    path = write_table(tmp_path / "switching.txt", switching_table())
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e", "#", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="not a number"):
        read_switching(path)


# the bench's post script

@pytest.mark.parametrize("tau_on_rx, tau_on_tx", [(30e-9, 50e-9), (50e-9, 30e-9)])
def test_post_script_figures(tmp_path, tau_on_rx, tau_on_tx):
    write_run(tmp_path, tau_on_rx, tau_on_tx)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    names = [line.split(" = ")[0] for line in lines]
    assert names == ["cycles", "code", "cal_err", "width_ns", "ton_tx_ns", "ton_rx_ns", "ton_ns",
                     "gate_at_pulse_end_v", "gate_ratio", "width_over_rise_min", "width_over_rise_max",
                     "width_spare_ns", "offgoing_gate_at_90_v", "excess_loss_100ns_db", "excess_loss_400ns_db",
                     "retrigger_delay_ns", "ton_retrigger_rx_ns", "ton_retrigger_tx_ns", "ton_retrigger_ns",
                     "receive_switched", "works"]
    values = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in lines}
    assert values["cycles"] == 28
    assert values["code"] == 13
    assert values["ton_tx_ns"] == pytest.approx(expected_turn_on(30e-9, FINAL_TX) * 1e9, rel=0.01)
    assert values["ton_ns"] == pytest.approx(expected_turn_on(45e-9, FINAL_RX) * 1e9, rel=0.01)
    assert values["retrigger_delay_ns"] == pytest.approx(RETRIGGER_DELAY * 1e9, abs=0.01)
    rx = expected_retrigger(FINAL_RX, tau_on_rx) * 1e9
    tx = expected_retrigger(FINAL_TX, tau_on_tx) * 1e9
    assert values["ton_retrigger_rx_ns"] == pytest.approx(rx, rel=0.01)
    assert values["ton_retrigger_tx_ns"] == pytest.approx(tx, rel=0.01)
    assert values["ton_retrigger_ns"] == pytest.approx(max(rx, tx), rel=0.01)
    assert values["works"] == 1


@pytest.mark.parametrize("name", ["switching.txt", "receive.txt", "settled_rx.txt", "held_tx.txt",
                                  "retrigger_tx.txt"])
@pytest.mark.parametrize("damage", ["missing", "truncated"])
def test_post_script_fails_clearly(tmp_path, name, damage):
    write_run(tmp_path)
    if damage == "missing":
        (tmp_path / name).unlink()
    else:
        benchfiles.damage(tmp_path / name, damage)
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.startswith("switching: ")
    assert name in result.stderr


# the copies and runs beside the whole switch

def test_settled_amplitude():
    table = settled_table(0.283)
    assert settled_amplitude({"time": table["time"], "ant": table["node"]}, "ant", F0) == pytest.approx(0.283, rel=1e-4)
    assert settled_amplitude({"time": table["time"], "ant": 2 * table["node"]}, "ant", F0) == pytest.approx(0.566, rel=1e-4)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_held_copy(edge):
    held = held_copy(held_table(edge), "gate", VDD / 2, edge)
    assert held["edge"] == pytest.approx(HELD_EDGE, abs=1e-12)
    assert held["rise90"] == pytest.approx(held_rise90(), rel=1e-3)


def test_held_copy_of_the_wrong_edge_fails():
    with pytest.raises(MeasureError, match="held ctrl"):
        held_copy(held_table("rise"), "gate", VDD / 2, "fall")


def test_period_mean_removes_the_ripple():
    t = np.linspace(0.0, 20e-9, 20001)
    v = 1.5 + 0.2 * t / 20e-9 + 0.3 * np.sin(2.0 * np.pi * F0 * t + 1.1)
    assert period_mean(t, v, F0, 10e-9) == pytest.approx(1.6, abs=1e-4)
    assert period_mean(t, v, F0, 5e-9) == pytest.approx(1.55, abs=1e-4)


def test_excess_loss():
    t = np.linspace(0.0, 20e-9, 20001)
    rf = 0.25 * np.sin(2.0 * np.pi * F0 * t)
    assert excess_loss_db(t, rf, F0, 0.5, 10e-9) == pytest.approx(6.0206, abs=1e-3)
    assert excess_loss_db(t, 2 * rf, F0, 0.25, 10e-9) == pytest.approx(-6.0206, abs=1e-3)


@pytest.mark.parametrize("tau_on", [20e-9, 60e-9])
def test_retrigger_turn_on(tau_on):
    delay, ton = retrigger_turn_on(retrigger_table(FINAL_RX, tau_on), "rx", FINAL_RX, F0, VDD / 2, "rise")
    assert delay == pytest.approx(RETRIGGER_DELAY, abs=1e-11)
    assert ton == pytest.approx(expected_retrigger(FINAL_RX, tau_on), rel=0.01)


def test_retrigger_of_a_throw_that_never_dropped_is_zero():
    table = retrigger_table(FINAL_RX, 30e-9, off_tau=10e-6)
    assert retrigger_turn_on(table, "rx", FINAL_RX, F0, VDD / 2, "rise")[1] == 0.0


def test_retrigger_that_never_turns_on_fails():
    table = retrigger_table(FINAL_RX, 2e-6)
    with pytest.raises(MeasureError, match="below 90%"):
        retrigger_turn_on(table, "rx", FINAL_RX, F0, VDD / 2, "rise")


def test_retrigger_with_the_edges_swapped_fails():
    table = retrigger_table(FINAL_TX, 30e-9, "fall", "ant")
    with pytest.raises(MeasureError, match="first edge|second edge"):
        retrigger_turn_on(table, "ant", FINAL_TX, F0, VDD / 2, "rise")


def test_settled_turn_on_against_the_first_crossing():
    table = retrigger_table(FINAL_RX, 40e-9)
    second = RETRIGGER_FIRST + RETRIGGER_DELAY
    ton = settled_turn_on(table["time"], table["ctrl"], table["rx"], FINAL_RX, F0, VDD / 2, "fall", 0.0)
    assert ton == pytest.approx(expected_retrigger(FINAL_RX, 40e-9), rel=0.01)
    assert ton + second > second


def held_table_with_gates(lags):
    """A held-bypass run whose device gates follow the common gate through their own RC."""
    table = held_table("rise")
    t = table["time"]
    since = np.maximum(t - HELD_EDGE, 0.0)
    for index, lag in enumerate(lags):
        # a first-order gate behind a first-order common node
        response = 1.0 - (HELD_TAU * np.exp(-since / HELD_TAU) - lag * np.exp(-since / lag)) / (HELD_TAU - lag)
        table[f"gate{index}"] = HELD_TOP * response
    return table


@pytest.mark.parametrize("lags", [(2e-9, 8e-9), (8e-9, 2e-9)])
def test_held_copy_times_the_slowest_device_gate(lags):
    table = held_table_with_gates(lags)
    held = held_copy(table, "gate", VDD / 2, "rise", ["gate0", "gate1"])
    slow = held_copy({"time": table["time"], "ctrl": table["ctrl"], "gate": table["gate"],
                      "slow": table[f"gate{lags.index(8e-9)}"]}, "gate", VDD / 2, "rise", ["slow"])
    assert held["rise90"] == pytest.approx(slow["rise90"], rel=1e-9)
    # behind an 8 ns gate RC the rise is longer than the common node's by tau ln(tau / (tau - 8 ns))
    assert held["rise90"] - held_rise90() == pytest.approx(HELD_TAU * math.log(HELD_TAU / (HELD_TAU - 8e-9)),
                                                           rel=1e-2)


def test_held_copy_of_a_missing_gate_fails():
    with pytest.raises(KeyError):
        held_copy(held_table("rise"), "gate", VDD / 2, "rise", ["gate9"])
