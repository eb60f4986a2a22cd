import os
import sys

import numpy as np

from trsw_measures import MeasureError, crossing, read_table, tone_amplitude, turn_on_time, worst

F0 = 2e9
CLOCK_PERIOD = 100e-9
CODE_BITS = ["code4", "code3", "code2", "code1", "code0"]


def window(table, start, stop):
    keep = (table["time"] >= start) & (table["time"] <= stop)
    return {name: values[keep] for name, values in table.items()}


def edge_figures(table, edge, after, port, reference, vdd):
    """Turn-on time of one edge, against the amplitude of the settled reference core."""
    start = crossing(table["time"], table["ctrl"], vdd / 2, edge, after)
    part = window(table, start - 100e-9, start + 390e-9)
    final = tone_amplitude(part["time"], part[reference], F0, start - 80e-9, start + 380e-9)
    ton = turn_on_time(part["time"], part["ctrl"], part[port], F0, vdd / 2, final, edge, start - 1e-9)
    return start, ton


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    columns = ["ctrl", "rst_n", "cal_done", "cal_err", *CODE_BITS, "ant", "rx", "refant", "refrx",
               "xdut.pulse", "xdut.xcore.gsc_tx", "xdut.xcore.gsc_rx", "level18"]
    table = read_table(os.path.join(folder, "switching.txt"), columns, min_rows=1000)
    time = table["time"]
    vdd = float(table["level18"][-1])

    # calibration
    released = crossing(time, table["rst_n"], vdd / 2, "rise")
    done = crossing(time, table["cal_done"], vdd / 2, "rise", released)
    cycles = int(np.ceil((done - released) / CLOCK_PERIOD))
    after_done = time > done + 10e-9
    bits = [int(np.median(table[name][after_done]) > vdd / 2) for name in CODE_BITS]
    code = int("".join(str(bit) for bit in bits), 2)
    error = int(np.median(table["cal_err"][after_done]) > vdd / 2)

    # turn-on of both throws
    tx_edge, ton_tx = edge_figures(table, "rise", done, "ant", "refant", vdd)
    rx_edge, ton_rx = edge_figures(table, "fall", tx_edge + 1e-6, "rx", "refrx", vdd)
    ton = worst([ton_tx, ton_rx], "max")

    # series gates at the end of the bypass pulse and the off-going gate at 90%
    pulse_end = crossing(time, table["xdut.pulse"], vdd / 2, "fall", tx_edge)
    gate_at_pulse_end = float(np.interp(pulse_end, time, table["xdut.xcore.gsc_tx"]))
    offgoing_gate = float(np.interp(tx_edge + ton_tx, time, table["xdut.xcore.gsc_rx"]))

    works = int(error == 0 and ton < 1e-6)
    print(f"cycles = {cycles}")
    print(f"code = {code}")
    print(f"cal_err = {error}")
    print(f"ton_tx_ns = {ton_tx * 1e9:.3f}")
    print(f"ton_rx_ns = {ton_rx * 1e9:.3f}")
    print(f"ton_ns = {ton * 1e9:.3f}")
    print(f"gate_at_pulse_end_v = {gate_at_pulse_end:.4f}")
    print(f"offgoing_gate_at_90_v = {offgoing_gate:.4f}")
    print(f"works = {works}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"switching: {error}", file=sys.stderr)
        sys.exit(1)
