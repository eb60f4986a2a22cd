import os
import sys

import numpy as np

from trsw_measures import MeasureError, crossing, read_table

CLOCK_PERIOD = 100e-9
CODE_BITS = ["code4", "code3", "code2", "code1", "code0"]


def code_at(table, time, vdd):
    bits = [int(np.interp(time, table["time"], table[name]) > vdd / 2) for name in CODE_BITS]
    return int("".join(str(bit) for bit in bits), 2)


def trials(table, vdd, vddh, after, before):
    """Width and code of every pulse between after and before, with the replica's settling time
    where the replica crossed 90% before the strobe froze it."""
    time = table["time"]
    found = []
    start = after
    while True:
        try:
            rise = crossing(time, table["pulse"], vdd / 2, "rise", start)
        except MeasureError:
            break
        if rise > before:
            break
        fall = crossing(time, table["pulse"], vdd / 2, "fall", rise)
        launch = crossing(time, table["start"], vddh / 2, "rise", rise - 5e-9)
        # the final value is START's high level, never the waveform's peak
        level = 0.9 * float(np.interp(launch + 20e-9, time, table["start"]))
        settled = None
        try:
            reached = crossing(time, table["xrep.rep"], level, "rise", launch)
            # a crossing after the freeze belongs to a later trial
            if reached < fall + 5e-9:
                settled = reached - launch
        except MeasureError:
            pass
        found.append({"code": code_at(table, rise + 10e-9, vdd), "width": fall - rise, "settle": settled})
        start = fall
    return found


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    columns = ["clk", "rst_n", "pulse", "start", "xrep.rep", "cal_done", "cal_err", *CODE_BITS, "vdd18", "vddh"]
    table = read_table(os.path.join(folder, "calibration.txt"), columns, min_rows=1000)
    time = table["time"]
    vdd = float(np.median(table["vdd18"]))
    vddh = float(np.median(table["vddh"]))

    released = crossing(time, table["rst_n"], vdd / 2, "rise")
    done = crossing(time, table["cal_done"], vdd / 2, "rise", released)
    edges = 0
    start = released
    while True:
        try:
            edge = crossing(time, table["clk"], vdd / 2, "rise", start)
        except MeasureError:
            break
        if edge > done:
            break
        edges += 1
        start = edge + 1e-9
    code = code_at(table, done + 50e-9, vdd)
    error = int(np.interp(done + 50e-9, time, table["cal_err"]) > vdd / 2)

    by_code = {}
    settles = []
    for trial in trials(table, vdd, vddh, released, done):
        by_code[trial["code"]] = trial
        if trial["settle"] is not None:
            settles.append(trial["settle"])
    if not settles:
        raise MeasureError("the replica never reached 90% within a pulse")
    if code not in by_code:
        raise MeasureError(f"the settled code {code} was never tried")
    if code - 1 not in by_code:
        raise MeasureError(f"the code below the settled one, {code - 1}, was never tried")
    above = by_code[code]
    below = by_code[code - 1]
    # every trial starts the replica from the same reset state, so one settling time serves all
    settle = float(np.median(settles))
    excess = above["width"] - settle
    shortfall = settle - below["width"]
    step = above["width"] - below["width"]

    print(f"cycles = {edges}")
    print(f"code = {code}")
    print(f"cal_err = {error}")
    print(f"settle_ns = {settle * 1e9:.3f}")
    print(f"excess_ns = {excess * 1e9:.3f}")
    print(f"shortfall_ns = {shortfall * 1e9:.3f}")
    if step > 0:
        print(f"step_margin = {min(excess, shortfall) / step:.4f}")
    for trial in sorted(by_code.values(), key=lambda item: item["code"]):
        print(f"width_code{trial['code']}_ns = {trial['width'] * 1e9:.3f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as problem:
        sys.exit(f"calibration_post: {problem}")
