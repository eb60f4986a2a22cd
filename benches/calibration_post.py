import os
import sys

from trsw_measures import MeasureError, calibration_figures, read_calibration


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    table = read_calibration(os.path.join(folder, "calibration.txt"))
    figures = calibration_figures(table)

    print(f"cycles = {figures['cycles']}")
    print(f"code = {figures['code']}")
    print(f"cal_err = {figures['cal_err']}")
    print(f"settle_ns = {figures['settle'] * 1e9:.3f}")
    print(f"excess_ns = {figures['excess'] * 1e9:.3f}")
    print(f"shortfall_ns = {figures['shortfall'] * 1e9:.3f}")
    if figures["step_margin"] is not None:
        print(f"step_margin = {figures['step_margin']:.4f}")
    for code, width in figures["widths"].items():
        print(f"width_code{code}_ns = {width * 1e9:.3f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as problem:
        sys.exit(f"calibration_post: {problem}")
