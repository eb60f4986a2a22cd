import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from switching_run import SPICEINIT, deck, simulate

from trsw_measures import MeasureError
from trsw_measures.powerup import powerup_figures, read_powerup

# supply ramps, the gap between the two supplies, and the reset release after the later one has
# reached its level: about 1 us, and the delay that the datasheet asks for
FIRST_RAMP = 10e-9
RAMP = 50e-9
ORDER_GAP = 0.5e-6
SHORT_DELAY = 1e-6
RELEASE_DELAY = 2.25e-6

# calibration takes up to 44 cycles, and the one-shot's bias settles within about 1 us of its
# last trial, so the control edge comes 6 us after the release and the run ends after its pulse
EDGE_DELAY = 6e-6
PULSE_SPAN = 0.3e-6

ORDERS = {"vddh_first": ("th", "t18"), "vdd18_first": ("t18", "th")}
DELAYS = {"short": SHORT_DELAY, "rule": RELEASE_DELAY}


def timing(order, delay):
    """Deck parameters of one power-up: the supplies in the given order, then reset, then the edge."""
    first, second = ORDERS[order]
    params = {first: FIRST_RAMP, second: FIRST_RAMP + ORDER_GAP}
    release = FIRST_RAMP + ORDER_GAP + RAMP + delay
    edge = release + EDGE_DELAY
    params.update(trst=release, tedge=edge, stop=edge + PULSE_SPAN)
    return {name: f"{value:.6e}" for name, value in params.items()}


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    (folder / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")

    cases = {f"{order}_{kind}": timing(order, delay) for kind, delay in DELAYS.items() for order in ORDERS}
    with ThreadPoolExecutor(max_workers=len(cases)) as pool:
        runs = [pool.submit(simulate, deck("powerup.sp", folder, f"{name}_run.sp", params, f"{name}.txt"))
                for name, params in cases.items()]
        for run in runs:
            run.result()

    results = {name: powerup_figures(read_powerup(folder / f"{name}.txt")) for name in cases}
    for name, figures in results.items():
        print(f"{name}_code = {figures['code']}")
        print(f"{name}_cal_err = {figures['cal_err']}")
        print(f"{name}_cycles = {figures['cycles']}")
        for key in ("settle", "width", "width_below", "excess", "shortfall", "copy_error"):
            print(f"{name}_{key}_ns = {figures[key] * 1e9:.3f}")
        print(f"{name}_bias_drift_mv = {figures['bias_drift'] * 1e3:.3f}")

    # the worse supply order at each delay, and the run-wide checks over every run
    for kind, prefix in (("rule", ""), ("short", "short_")):
        chosen = [figures for name, figures in results.items() if name.endswith(f"_{kind}")]
        print(f"{prefix}excess_ns = {min(figures['excess'] for figures in chosen) * 1e9:.3f}")
        print(f"{prefix}shortfall_ns = {min(figures['shortfall'] for figures in chosen) * 1e9:.3f}")
    print(f"cycles = {max(figures['cycles'] for figures in results.values())}")
    print(f"bias_drift_mv = {max(figures['bias_drift'] for figures in results.values()) * 1e3:.3f}")
    print(f"copy_error_ns = {max(figures['copy_error'] for figures in results.values()) * 1e9:.3f}")
    print(f"release_delay_us = {RELEASE_DELAY * 1e6:g}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError) as error:
        sys.exit(f"powerup_run: {error}")
