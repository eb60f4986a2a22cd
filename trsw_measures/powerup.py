import numpy as np

from .arrays import waveform
from .calibration import calibration_trials, search_outcome, trial_settle
from .errors import MeasureError
from .files import read_table
from .switching import CODE_BITS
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

    The replica's settling time comes from the calibration's own trials, as in the calibration
    bench. The widths come from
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
    outcome = search_outcome(table, level)

    trials = calibration_trials(time, table["xdut.pulse"], table["xdut.xcal.start"], table["xdut.xcal.xrep.rep"],
                                [table[name] for name in CODE_BITS], vdd, vddh, outcome["released"], outcome["done"])
    settle = trial_settle(trials)

    edge = crossing(time, table["ctrl"], level, "rise", outcome["done"])
    macro, same, below = (high_time(time, table[name], level, edge - PULSE_SEARCH)
                          for name in ("xdut.pulse", "pulse_same", "pulse_below"))
    return {
        "cycles": outcome["cycles"],
        "code": outcome["code"],
        "cal_err": outcome["cal_err"],
        "settle": settle,
        "width": macro,
        "width_below": below,
        "excess": macro - settle,
        "shortfall": settle - below,
        "copy_error": abs(same - macro),
        "bias_drift": span(time, table["xdut.xcal.xos.pbias"], edge - BIAS_WINDOW, edge - PULSE_SEARCH),
    }
