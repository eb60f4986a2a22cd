import numpy as np

from .arrays import waveform
from .calibration import RESULT_DELAY, calibration_trials, clock_edges, code_at
from .errors import MeasureError
from .files import read_table
from .switching import CODE_BITS, value_at
from .waveforms import crossing, high_time

POWERUP_COLUMNS = ["vdd18", "vddh", "clk", "rst_n", "ctrl", "cal_done", "cal_err", *CODE_BITS, "xdut.pulse",
                   "xdut.xcal.start", "xdut.xcal.xrep.rep", "xdut.xcal.xos.pbias", "pulse_same", "pulse_below"]

PULSE_SEARCH = 5e-9

# the one-shot's bias is judged over this window before the control edge; each pulse lifts it by a
# few millivolts, which decay over a few hundred nanoseconds and lengthen the next pulse
BIAS_WINDOW = 500e-9


def read_powerup(path):
    """The table that one power-up run writes."""
    return read_table(path, POWERUP_COLUMNS, min_rows=1000)


def span(t, v, start, stop):
    """Largest less smallest value of v from start to stop, the ends interpolated."""
    t, v = waveform(t, v)
    if not t[0] <= start < stop <= t[-1]:
        raise MeasureError(f"{start:g} s to {stop:g} s is not inside the record")
    inside = (t > start) & (t < stop)
    values = np.concatenate([v[inside], np.interp([start, stop], t, v)])
    return float(values.max() - values.min())


def powerup_figures(table):
    """Calibration and settled pulse figures of one power-up run, times in s.

    The replica's settling time is the median over the calibration's own trials, as in the
    calibration bench, because every trial starts it from the same reset. The widths come from
    the first rising control edge after CAL_DONE: the macro's own PULSE at the settled code, and
    two copies of the one-shot beside it, one at the settled code (to show that the copy follows
    the macro) and one at the code below. The bias drift is the one-shot's bias line over
    BIAS_WINDOW before that edge.
    """
    missing = [name for name in ["time", *POWERUP_COLUMNS] if name not in table]
    if missing:
        raise MeasureError(f"the table has no column {', '.join(missing)}")
    time = table["time"]
    vdd = float(table["vdd18"][-1])
    vddh = float(table["vddh"][-1])
    if not vdd > 0.0 or not vddh > 0.0:
        raise MeasureError(f"final supply levels {vdd:g} V and {vddh:g} V are not both positive")
    level = vdd / 2
    bits = [table[name] for name in CODE_BITS]

    released = crossing(time, table["rst_n"], level, "rise")
    done = crossing(time, table["cal_done"], level, "rise", released)
    cycles = clock_edges(time, table["clk"], level, released, done)
    code = code_at(time, bits, level, done + RESULT_DELAY)
    error = int(value_at(time, table["cal_err"], done + RESULT_DELAY) > level)

    trials = calibration_trials(time, table["xdut.pulse"], table["xdut.xcal.start"], table["xdut.xcal.xrep.rep"],
                                bits, vdd, vddh, released, done)
    settles = [trial["settle"] for trial in trials if trial["settle"] is not None]
    if not settles:
        raise MeasureError("the replica never reached 90% within a pulse")
    settle = float(np.median(settles))

    edge = crossing(time, table["ctrl"], level, "rise", done)
    macro, same, below = (high_time(time, table[name], level, edge - PULSE_SEARCH)
                          for name in ("xdut.pulse", "pulse_same", "pulse_below"))
    return {
        "cycles": cycles,
        "code": code,
        "cal_err": error,
        "settle": settle,
        "width": macro,
        "width_below": below,
        "excess": macro - settle,
        "shortfall": settle - below,
        "copy_error": abs(same - macro),
        "bias_drift": span(time, table["xdut.xcal.xos.pbias"], edge - BIAS_WINDOW, edge - PULSE_SEARCH),
    }
