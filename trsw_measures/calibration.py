import numpy as np

from .errors import MeasureError
from .files import read_table
from .switching import CODE_BITS, code_from_bits, value_at
from .waveforms import crossing

CALIBRATION_COLUMNS = ["clk", "rst_n", "pulse", "xcal.start", "xcal.xrep.rep", "cal_done", "cal_err", *CODE_BITS,
                       "vdd18", "vddh"]

SETTLE_FRACTION = 0.9
CODE_DELAY = 10e-9
RESULT_DELAY = 50e-9
START_SEARCH = 5e-9
START_LEVEL_DELAY = 20e-9
STROBE_SKEW = 5e-9


def read_calibration(path):
    """The table that the calibration bench writes."""
    return read_table(path, CALIBRATION_COLUMNS, min_rows=1000)


def code_at(t, bits, level, time):
    """Code from the bit waveforms at one time, most significant bit first."""
    return code_from_bits([int(value_at(t, bit, time) > level) for bit in bits])


def clock_edges(t, clock, level, after, before):
    """Number of rising clock edges after `after` and up to `before`."""
    count = 0
    start = after
    while True:
        try:
            edge = crossing(t, clock, level, "rise", start)
        except MeasureError:
            break
        if edge > before:
            break
        count += 1
        start = edge + 1e-9
    return count


def calibration_trials(t, pulse, start, replica, bits, vdd, vddh, after, before):
    """Code and width of every pulse that rises between after and before, with the replica's
    settling time, or None where the replica crossed 90% only after the strobe froze it."""
    found = []
    search = after
    while True:
        try:
            rise = crossing(t, pulse, vdd / 2, "rise", search)
        except MeasureError:
            break
        if rise > before:
            break
        fall = crossing(t, pulse, vdd / 2, "fall", rise)
        launch = crossing(t, start, vddh / 2, "rise", rise - START_SEARCH)

        # the final value is START's high level, never the waveform's peak
        level = SETTLE_FRACTION * value_at(t, start, launch + START_LEVEL_DELAY)
        settled = None
        try:
            reached = crossing(t, replica, level, "rise", launch)
            # a crossing after the freeze belongs to a later trial
            if reached < fall + STROBE_SKEW:
                settled = reached - launch
        except MeasureError:
            pass

        code = code_at(t, bits, vdd / 2, rise + CODE_DELAY)
        found.append({"code": code, "width": fall - rise, "settle": settled})
        search = fall
    return found


def trial_settle(trials):
    """The replica's settling time over the trials, in s.

    Every trial starts the replica from the same reset state, so the median settling time of the
    trials stands for all of them.
    """
    settles = [trial["settle"] for trial in trials if trial["settle"] is not None]
    if not settles:
        raise MeasureError("the replica never reached 90% within a pulse")
    return float(np.median(settles))


def search_outcome(table, level):
    """Reset release, CAL_DONE, cycles between them, settled code and error flag of one run."""
    time = table["time"]
    released = crossing(time, table["rst_n"], level, "rise")
    done = crossing(time, table["cal_done"], level, "rise", released)
    return {
        "released": released,
        "done": done,
        "cycles": clock_edges(time, table["clk"], level, released, done),
        "code": code_at(time, [table[name] for name in CODE_BITS], level, done + RESULT_DELAY),
        "cal_err": int(value_at(time, table["cal_err"], done + RESULT_DELAY) > level),
    }


def calibration_margins(trials, code):
    """Settling time, and the margins of the settled code and the code below it, in s.

    A repeated code keeps its last trial.
    """
    by_code = {trial["code"]: trial for trial in trials}
    settle = trial_settle(trials)
    if code not in by_code:
        raise MeasureError(f"the settled code {code} was never tried")
    if code - 1 not in by_code:
        raise MeasureError(f"the code below the settled one, {code - 1}, was never tried")

    above = by_code[code]
    below = by_code[code - 1]
    excess = above["width"] - settle
    shortfall = settle - below["width"]
    step = above["width"] - below["width"]
    return {
        "settle": settle,
        "excess": excess,
        "shortfall": shortfall,
        "step": step,
        "step_margin": min(excess, shortfall) / step if step > 0 else None,
        "widths": {number: by_code[number]["width"] for number in sorted(by_code)},
    }


def calibration_figures(table):
    """Cycles, settled code, error flag and margins of one calibration run, times in s."""
    missing = [name for name in ["time", *CALIBRATION_COLUMNS] if name not in table]
    if missing:
        raise MeasureError(f"the table has no column {', '.join(missing)}")
    time = table["time"]
    vdd = float(np.median(table["vdd18"]))
    vddh = float(np.median(table["vddh"]))
    if not vdd > 0.0 or not vddh > 0.0:
        raise MeasureError(f"supply levels {vdd:g} V and {vddh:g} V are not both positive")
    outcome = search_outcome(table, vdd / 2)

    trials = calibration_trials(time, table["pulse"], table["xcal.start"], table["xcal.xrep.rep"],
                                [table[name] for name in CODE_BITS], vdd, vddh, outcome["released"], outcome["done"])
    return {"cycles": outcome["cycles"], "code": outcome["code"], "cal_err": outcome["cal_err"],
            **calibration_margins(trials, outcome["code"])}
