import os
import sys

from trsw_measures import MeasureError, read_switching, switching_figures

F0 = 2e9
CLOCK_PERIOD = 100e-9


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    table = read_switching(os.path.join(folder, "switching.txt"))
    figures = switching_figures(table, F0, CLOCK_PERIOD)

    print(f"cycles = {figures['cycles']}")
    print(f"code = {figures['code']}")
    print(f"cal_err = {figures['cal_err']}")
    print(f"ton_tx_ns = {figures['ton_tx'] * 1e9:.3f}")
    print(f"ton_rx_ns = {figures['ton_rx'] * 1e9:.3f}")
    print(f"ton_ns = {figures['ton'] * 1e9:.3f}")
    print(f"gate_at_pulse_end_v = {figures['gate_at_pulse_end']:.4f}")
    print(f"offgoing_gate_at_90_v = {figures['offgoing_gate_at_90']:.4f}")
    print(f"works = {figures['works']}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"switching: {error}", file=sys.stderr)
        sys.exit(1)
