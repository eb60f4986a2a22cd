import numpy as np

from .arrays import waveform
from .errors import MeasureError
from .files import read_table
from .spectra import envelope, tone_amplitude, whole_period_mean
from .waveforms import crossing, settling_time, turn_on_time, worst

CODE_BITS = ["code4", "code3", "code2", "code1", "code0"]
SWITCHING_COLUMNS = ["ctrl", "rst_n", "cal_done", "cal_err", *CODE_BITS, "ant", "rx",
                     "xdut.pulse", "xdut.xcore.gsc_tx", "xdut.xcore.gsc_rx", "level18"]
EDGE_COLUMNS = ["ctrl", "pulse", "ant", "rx", "xcore.gsc_tx", "xcore.gsc_rx"]

# the rf runs from 30 ns before the control edge to 260 ns after it, and again around 400 ns
WINDOW_BEFORE = 25e-9
WINDOW_AFTER = 265e-9

# the whole-switch run's edge back to receive is judged by its gates this long after it
RECEIVE_CHECK_AFTER = 500e-9

# the settled runs read their tone over the last 20 ns, and the held copy's level 300 ns after its edge
SETTLED_SPAN = 20e-9
HELD_LEVEL_AFTER = 300e-9
EXCESS_LOSS_TIMES = (100e-9, 400e-9)
GATE_AVERAGE_PERIODS = 2


def read_switching(path):
    """The table that the whole-switch run writes."""
    return read_table(path, SWITCHING_COLUMNS, min_rows=1000)


def read_settled(path, column):
    """A settled run's table: time and one rf node."""
    return read_table(path, [column], min_rows=100)


def read_held(path, column, gates=()):
    """A held-bypass run's table: time, control, one common gate node and the device gates behind it."""
    return read_table(path, ["ctrl", column, *gates], min_rows=100)


def read_edges(path):
    """The table that a run of the core and the one-shot from a settled state writes."""
    return read_table(path, EDGE_COLUMNS, min_rows=1000)


def _named(name, measure, *args, **kwargs):
    try:
        return measure(*args, **kwargs)
    except MeasureError as error:
        raise MeasureError(f"{name}: {error}") from None


def value_at(t, v, time):
    """v interpolated at time, which must lie inside the record."""
    t, v = waveform(t, v)
    if not t[0] <= time <= t[-1]:
        raise MeasureError(f"{time:g} s is outside the record {t[0]:g} to {t[-1]:g} s")
    return float(np.interp(time, t, v))


def period_mean(t, v, f0_hz, at, periods=GATE_AVERAGE_PERIODS):
    """Mean of v over whole periods of f0_hz centred on at."""
    half = periods / (2.0 * f0_hz)
    return whole_period_mean(t, v, f0_hz, at - half, at + half)


def settled_bit(t, v, level, after):
    """1 when the median of v after `after` is above level, else 0."""
    t, v = waveform(t, v)
    keep = t > after
    if not np.any(keep):
        raise MeasureError(f"the record ends before {after:g} s")
    return int(np.median(v[keep]) > level)


def code_from_bits(values):
    """Code from bit values (0 or 1), most significant first."""
    if len(values) == 0:
        raise MeasureError("no code bits")
    code = 0
    for value in values:
        code = 2 * code + value
    return code


def settled_code(t, bits, level, after):
    """Code from the bit waveforms, most significant first, each read after `after`."""
    return code_from_bits([settled_bit(t, bit, level, after) for bit in bits])


def calibration_cycles(t, rst_n, cal_done, level, clock_period):
    """Time of CAL_DONE's rise, and the clock periods from reset release to it, rounded up.

    Rounding up counts the rising clock edges up to CAL_DONE as long as CAL_DONE follows
    its clock edge more closely than the release of reset follows the edge before it.
    """
    if not clock_period > 0.0:
        raise MeasureError(f"clock period {clock_period} is not positive")
    released = _named("rst_n", crossing, t, rst_n, level, "rise")
    done = _named("cal_done", crossing, t, cal_done, level, "rise", released)
    return done, int(np.ceil((done - released) / clock_period))


def settled_amplitude(table, column, f0_hz):
    """Tone amplitude over the last SETTLED_SPAN of a settled run."""
    time = table["time"]
    return _named(column, tone_amplitude, time, table[column], f0_hz, time[-1] - SETTLED_SPAN, time[-1])


def edge_turn_on(t, ctrl, rf, final, f0_hz, level, edge, after):
    """Time of the first control edge after `after`, and the turn-on time of rf from it."""
    t, ctrl = waveform(t, ctrl)
    start = crossing(t, ctrl, level, edge, after)
    keep = (t >= start - WINDOW_BEFORE) & (t <= start + WINDOW_AFTER)
    rf = np.asarray(rf, dtype=float)
    if rf.shape != t.shape:
        raise MeasureError("the rf waveform does not match the time axis")
    ton = turn_on_time(t[keep], ctrl[keep], rf[keep], f0_hz, level, final, edge, start - 1e-9)
    return start, ton


def excess_loss_db(t, rf, f0_hz, final, at):
    """Loss at `at` above the settled loss, from the envelope, in dB."""
    t, rf = waveform(t, rf)
    keep = (t >= at - 2.0 / f0_hz) & (t <= at + 2.0 / f0_hz)
    centre, amplitude = envelope(t[keep], rf[keep], f0_hz)
    value = value_at(centre, amplitude, at)
    if not value > 0.0 or not final > 0.0:
        raise MeasureError(f"amplitude {value:g} against {final:g} has no loss")
    return float(20.0 * np.log10(final / value))


def settled_turn_on(t, ctrl, rf, final, f0_hz, level, edge, after):
    """Time from the control edge after `after` until the envelope stays at 90% of final.

    An envelope that never falls below 90% after the edge gives zero. One that is below 90% at the
    end of the record never turned on and fails.
    """
    if not final > 0.0:
        raise MeasureError(f"final amplitude {final} is not positive")
    start = crossing(t, ctrl, level, edge, after)
    centre, amplitude = envelope(t, rf, f0_hz)
    threshold = 0.9 * final
    if centre[0] > start:
        raise MeasureError("the envelope does not cover the control edge")
    if amplitude[-1] < threshold:
        raise MeasureError("the envelope is below 90% at the end of the record")
    below = np.nonzero((centre >= start) & (amplitude < threshold))[0]
    if len(below) == 0:
        return 0.0
    index = int(below[-1])
    fraction = (threshold - amplitude[index]) / (amplitude[index + 1] - amplitude[index])
    return float(centre[index] + fraction * (centre[index + 1] - centre[index]) - start)


def retrigger_turn_on(table, column, final, f0_hz, level, first_edge):
    """Turn-on of rf from the second control edge of a retrigger run, and the delay between edges."""
    time = table["time"]
    first = _named("first edge", crossing, time, table["ctrl"], level, first_edge)
    second_edge = "fall" if first_edge == "rise" else "rise"
    second = _named("second edge", crossing, time, table["ctrl"], level, second_edge, first)
    ton = _named(column, settled_turn_on, time, table["ctrl"], table[column], final, f0_hz, level,
                 second_edge, first)
    return second - first, ton


def held_copy(table, column, level, edge, gates=()):
    """A held-bypass run: its table and common gate column, its edge time, and the gates' rise.

    The rise is the time from the control edge until the slowest device gate (the common gate
    column itself where no gates are named) reaches 90% of the common gate's level
    HELD_LEVEL_AFTER later. Each device gate lags its common gate by its own per-gate RC.
    """
    time = table["time"]
    start = _named("held ctrl", crossing, time, table["ctrl"], level, edge)
    final = _named(column, value_at, time, table[column], start + HELD_LEVEL_AFTER)
    rises = [_named(gate, settling_time, time, table[gate], start, final, 0.9) for gate in (gates or [column])]
    return {"table": table, "column": column, "edge": start, "rise90": max(rises)}


def edge_figures(table, edge, after, columns, final, held, f0_hz, level):
    """Turn-on, pulse, gate and loss figures of one control edge.

    columns names the rf node, the rising series common gate, the falling one and the one-shot's
    pulse, in that order.
    """
    rf_column, gate_column, offgoing_column, pulse_column = columns
    time = table["time"]
    start, ton = edge_turn_on(time, table["ctrl"], table[rf_column], final, f0_hz, level, edge, after)

    # the one-shot's pulse at this edge
    pulse = table[pulse_column]
    rise = _named("pulse", crossing, time, pulse, level, "rise", start - 5e-9)
    pulse_end = _named("pulse", crossing, time, pulse, level, "fall", rise)

    # rising series gate, over whole rf periods, against the copy whose bypass stays on
    gate = _named(gate_column, period_mean, time, table[gate_column], f0_hz, pulse_end)
    held_time = held["edge"] + (pulse_end - start)
    held_gate = _named("held gate", value_at, held["table"]["time"], held["table"][held["column"]], held_time)
    if not held_gate > 0.0:
        raise MeasureError(f"the held copy's gate is at {held_gate:g} V")

    return {
        "start": start,
        "ton": ton,
        "width": pulse_end - rise,
        "gate_at_pulse_end": gate,
        "gate_ratio": gate / held_gate,
        "rise90": held["rise90"],
        "offgoing_gate_at_90": _named(offgoing_column, period_mean, time, table[offgoing_column], f0_hz,
                                      start + ton),
        "excess": [excess_loss_db(time, table[rf_column], f0_hz, final, start + delay)
                   for delay in EXCESS_LOSS_TIMES],
    }


def receive_switched(table, after, level):
    """1 when the edge back to receive after `after` has moved both series common gates.

    RECEIVE_CHECK_AFTER past the edge, the receive gate must stand at 90% or more of the level
    that the transmit gate had just before the edge, and the transmit gate at 20% or less of it,
    well below its devices' threshold. The transmit gate does not fall further within that time,
    because it finishes through its common gate resistor after the pulse.
    """
    time = table["time"]
    start = _named("receive edge", crossing, time, table["ctrl"], level, "fall", after)
    before = _named("xdut.xcore.gsc_tx", value_at, time, table["xdut.xcore.gsc_tx"], start - 2e-9)
    check = start + RECEIVE_CHECK_AFTER
    rising = _named("xdut.xcore.gsc_rx", value_at, time, table["xdut.xcore.gsc_rx"], check)
    falling = _named("xdut.xcore.gsc_tx", value_at, time, table["xdut.xcore.gsc_tx"], check)
    if not before > 0.0:
        raise MeasureError(f"the transmit gate stands at {before:g} V before the edge back to receive")
    return int(rising >= 0.9 * before and falling <= 0.2 * before)


def switching_figures(table, receive, reference, f0_hz, clock_period):
    """Calibration result and the figures of both turn-on edges, in s, V and dB.

    table is the whole-switch run, whose transmit edge is judged with rf and whose edge back to
    receive is judged by its gates; receive is the run of the core and the one-shot at the same
    code from a settled transmit state. reference holds the settled amplitudes final_tx and
    final_rx and the held-bypass copies held_tx and held_rx (see held_copy). works is 1 when the
    calibration ended without CAL_ERR and the edge back to receive moved both gates. An edge that
    does not turn on within its window raises MeasureError instead.
    """
    missing = [name for name in ["time", *SWITCHING_COLUMNS] if name not in table]
    if missing:
        raise MeasureError(f"the table has no column {', '.join(missing)}")
    time = table["time"]
    vdd = float(table["level18"][-1])
    if not vdd > 0.0:
        raise MeasureError(f"supply level {vdd:g} V is not positive")
    level = vdd / 2

    # calibration
    done, cycles = calibration_cycles(time, table["rst_n"], table["cal_done"], level, clock_period)
    settled = done + 10e-9
    code = settled_code(time, [table[name] for name in CODE_BITS], level, settled)
    error = settled_bit(time, table["cal_err"], level, settled)

    # transmit on in the whole switch, then back to receive
    tx = _named("tx edge", edge_figures, table, "rise", done,
                ("ant", "xdut.xcore.gsc_tx", "xdut.xcore.gsc_rx", "xdut.pulse"),
                reference["final_tx"], reference["held_tx"], f0_hz, level)
    switched = receive_switched(table, tx["start"], level)

    # receive on from a settled transmit state
    rx = _named("rx edge", edge_figures, receive, "fall", None, ("rx", "xcore.gsc_rx", "xcore.gsc_tx", "pulse"),
                reference["final_rx"], reference["held_rx"], f0_hz, level)
    edges = (tx, rx)

    return {
        "cycles": cycles,
        "code": code,
        "cal_err": error,
        "width": tx["width"],
        "ton_tx": tx["ton"],
        "ton_rx": rx["ton"],
        "ton": worst([tx["ton"], rx["ton"]], "max"),
        "gate_at_pulse_end": worst([edge["gate_at_pulse_end"] for edge in edges], "min"),
        "gate_ratio": worst([edge["gate_ratio"] for edge in edges], "min"),
        "width_over_rise_min": worst([edge["width"] / edge["rise90"] for edge in edges], "min"),
        "width_over_rise_max": worst([edge["width"] / edge["rise90"] for edge in edges], "max"),
        "width_spare": worst([edge["width"] - edge["rise90"] for edge in edges], "min"),
        "offgoing_gate_at_90": worst([edge["offgoing_gate_at_90"] for edge in edges], "max"),
        "excess_loss": [worst([edge["excess"][index] for edge in edges], "max")
                        for index in range(len(EXCESS_LOSS_TIMES))],
        "receive_switched": switched,
        "works": int(error == 0 and switched == 1),
    }
