import numpy as np

from .arrays import waveform
from .errors import MeasureError
from .files import read_table
from .spectra import tone_amplitude
from .waveforms import crossing, turn_on_time, worst

CODE_BITS = ["code4", "code3", "code2", "code1", "code0"]
SWITCHING_COLUMNS = ["ctrl", "rst_n", "cal_done", "cal_err", *CODE_BITS, "ant", "rx", "refant", "refrx",
                     "xdut.pulse", "xdut.xcore.gsc_tx", "xdut.xcore.gsc_rx", "level18"]

# the deck runs the rf from 150 ns before each control edge to 400 ns after it
WINDOW_BEFORE = 100e-9
WINDOW_AFTER = 390e-9
REFERENCE_BEFORE = 80e-9
REFERENCE_AFTER = 380e-9
SECOND_EDGE_DELAY = 1e-6


def read_switching(path):
    """The table that the switching bench writes."""
    return read_table(path, SWITCHING_COLUMNS, min_rows=1000)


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


def edge_turn_on(t, ctrl, rf, reference, f0_hz, level, edge, after):
    """Time of the first control edge after `after`, and the turn-on time of rf from it.

    The final amplitude is that of the reference, a core that is already settled in the
    state that the edge reaches.
    """
    t, ctrl = waveform(t, ctrl)
    start = crossing(t, ctrl, level, edge, after)
    keep = (t >= start - WINDOW_BEFORE) & (t <= start + WINDOW_AFTER)
    rf = np.asarray(rf, dtype=float)
    reference = np.asarray(reference, dtype=float)
    if rf.shape != t.shape or reference.shape != t.shape:
        raise MeasureError("the rf and reference waveforms do not match the time axis")

    final = tone_amplitude(t[keep], reference[keep], f0_hz, start - REFERENCE_BEFORE,
                           start + REFERENCE_AFTER)
    ton = turn_on_time(t[keep], ctrl[keep], rf[keep], f0_hz, level, final, edge, start - 1e-9)
    return start, ton


def switching_figures(table, f0_hz, clock_period):
    """Calibration result, turn-on of both throws and the series gate voltages, in s and V.

    works is 1 when the calibration ended without CAL_ERR. An edge that does not turn on
    within its window raises MeasureError instead.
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

    # turn-on of both throws
    tx_edge, ton_tx = _named("tx edge", edge_turn_on, time, table["ctrl"], table["ant"],
                             table["refant"], f0_hz, level, "rise", done)
    _, ton_rx = _named("rx edge", edge_turn_on, time, table["ctrl"], table["rx"],
                       table["refrx"], f0_hz, level, "fall", tx_edge + SECOND_EDGE_DELAY)
    ton = worst([ton_tx, ton_rx], "max")

    # series gates at the end of the bypass pulse and the off-going gate at 90%
    pulse_end = _named("pulse", crossing, time, table["xdut.pulse"], level, "fall", tx_edge)
    gate_at_pulse_end = value_at(time, table["xdut.xcore.gsc_tx"], pulse_end)
    offgoing_gate = value_at(time, table["xdut.xcore.gsc_rx"], tx_edge + ton_tx)

    return {
        "cycles": cycles,
        "code": code,
        "cal_err": error,
        "ton_tx": ton_tx,
        "ton_rx": ton_rx,
        "ton": ton,
        "gate_at_pulse_end": gate_at_pulse_end,
        "offgoing_gate_at_90": offgoing_gate,
        "works": int(error == 0),
    }
