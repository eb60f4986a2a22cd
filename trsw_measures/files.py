import math
import os
import re

import numpy as np
import skrf

from .errors import MeasureError


def _numbers(tokens, path, line_number):
    values = []
    for token in tokens:
        try:
            value = float(token)
        except ValueError:
            raise MeasureError(f"{path}, line {line_number}: '{token}' is not a number") from None
        if not math.isfinite(value):
            raise MeasureError(f"{path}, line {line_number}: {token} is not finite")
        values.append(value)
    return values


def read_table(path, columns, min_rows=2, scale="time"):
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    A transient's time must rise from row to row; any other scale, such as the sweep of a nested
    DC analysis, may start over.
    """
    path = os.fspath(path)
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as handle:
        lines = [line for line in handle.read().splitlines() if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty file")

    names = lines[0].split()
    if not names or names[0].lower() != scale:
        raise MeasureError(f"{path}: the first column is not {scale}")
    lookup = {name.lower(): index for index, name in enumerate(names)}
    wanted = [scale] + [name for name in columns if name.lower() != scale]
    missing = [name for name in wanted if name.lower() not in lookup]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)} (has {', '.join(names)})")

    rows = []
    for line_number, line in enumerate(lines[1:], start=2):
        tokens = line.split()
        if len(tokens) != len(names):
            raise MeasureError(
                f"{path}, line {line_number}: {len(tokens)} fields where the header has {len(names)}"
            )
        rows.append(tokens)
    if len(rows) < max(min_rows, 1):
        raise MeasureError(f"{path}: {len(rows)} rows, at least {min_rows} needed")

    # numpy reads the whole table at once; a row it refuses is read again for the message
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        data = None
    if data is None or not np.all(np.isfinite(data)):
        for line_number, tokens in enumerate(rows, start=2):
            _numbers(tokens, path, line_number)
    time = data[:, 0]
    if scale == "time" and np.any(np.diff(time) <= 0.0):
        step = int(np.argmax(np.diff(time) <= 0.0))
        raise MeasureError(f"{path}: time does not increase at row {step + 2}")
    return {name: data[:, lookup[name.lower()]] for name in wanted}


_OPTION = re.compile(r"^\s*#")


def read_touchstone(path, points):
    """Read a version 1 Touchstone file of this many frequency points, each record whole."""
    path = os.fspath(path)
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    match = re.search(r"\.s(\d+)p$", path, re.IGNORECASE)
    if not match:
        raise MeasureError(f"{path}: not named .sNp")
    ports = int(match.group(1))
    if ports < 1:
        raise MeasureError(f"{path}: no ports")

    # check the records before scikit-rf reads them, because it accepts a short last record
    options = 0
    values = []
    with open(path) as handle:
        for line_number, line in enumerate(handle, start=1):
            text = line.split("!", 1)[0].strip()
            if not text:
                continue
            if _OPTION.match(text):
                options += 1
                continue
            values.extend(_numbers(text.split(), path, line_number))
    if options != 1:
        raise MeasureError(f"{path}: {options} option lines, one expected")
    record = 1 + 2 * ports * ports
    if not values or len(values) % record:
        raise MeasureError(
            f"{path}: {len(values)} numbers do not make whole records of {record}"
        )
    frequencies = np.array(values[::record])
    if len(frequencies) != points:
        raise MeasureError(f"{path}: {len(frequencies)} frequency points, {points} expected")
    if len(frequencies) < 2 or np.any(np.diff(frequencies) <= 0.0):
        raise MeasureError(f"{path}: frequencies are too few or not increasing")

    try:
        network = skrf.Network(path)
    except Exception as error:
        raise MeasureError(f"{path}: scikit-rf could not read it ({error})") from None
    if network.s.shape != (len(frequencies), ports, ports):
        raise MeasureError(f"{path}: read {network.s.shape}, expected {len(frequencies)} points")
    return network
