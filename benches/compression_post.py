import math
import os
import sys

import numpy as np

from trsw_measures import MeasureError, harmonic_dbc, input_p1db, read_table, tone_amplitude, worst

F0 = 2e9
LOAD_OHM = 50.0
STEP = 20e-9
SETTLE = 10e-9
LEVELS = 13
BYPASSES = {"xbystx": "gsc_tx", "xbyhtx": "ghc_tx", "xbysrx": "gsc_rx", "xbyhrx": "ghc_rx"}


def dbm(watts):
    return 10.0 * math.log10(watts / 1e-3)


def stack_nodes(table, bypass, keep):
    """Drain, source, gate and body of each device of one bypass stack, drive side first, then
    the well follower, whose drain and source are both B and whose gate is the deep n-well."""
    def node(name):
        return table[f"xcore.{bypass}.{name}"][keep]

    common = table[f"xcore.{BYPASSES[bypass]}"][keep]
    well = node("dnwb")
    drains = [node("x0"), node("x1"), node("x2"), common]
    sources = [node("x1"), node("x2"), common, common]
    gates = [node("gb1"), node("gb2"), node("gb3"), well]
    bodies = [node("bb1"), node("bb2"), node("bb3"), node("bbv")]
    return drains, sources, gates, bodies, well


def junction_forward(table, bypass, keep):
    """Largest forward bias of a drain or source junction, and of a well junction (each p-well to
    the deep n-well, and the deep n-well to the substrate at 0 V)."""
    drains, sources, _, bodies, well = stack_nodes(table, bypass, keep)
    diffusion = [np.max(body - side) for body, drain, source in zip(bodies, drains, sources)
                 for side in (drain, source)]
    wells = [np.max(body - well) for body in bodies] + [np.max(-well)]
    return worst(diffusion, "max"), worst(wells, "max")


def device_stress(table, bypass, keep):
    """Largest drain-source voltage, and largest voltage from a gate to its drain, source or body."""
    drains, sources, gates, bodies, _ = stack_nodes(table, bypass, keep)
    vds = [np.max(np.abs(drain - source)) for drain, source in zip(drains, sources)]
    vg = [np.max(np.abs(gate - side)) for gate, drain, source, body in zip(gates, drains, sources, bodies)
          for side in (drain, source, body)]
    return worst(vds, "max"), worst(vg, "max")


def junction_current(table, forward):
    """Source junction current of the reference device at a forward bias, from its ramp."""
    bias = table["refb"]
    current = table["vrefs#branch"]
    if forward <= bias[0]:
        return 0.0
    if forward > bias[-1]:
        raise MeasureError(f"forward bias {forward:.3f} V is beyond the reference ramp")
    return float(np.interp(forward, bias, current))


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    columns = ["amp", "ant", "refb", "vrefs#branch"]
    for bypass, common in BYPASSES.items():
        names = ("x0", "x1", "x2", "gb1", "gb2", "gb3", "bb1", "bb2", "bb3", "bbv", "dnwb")
        columns += [f"xcore.{bypass}.{name}" for name in names]
        columns.append(f"xcore.{common}")
    table = read_table(os.path.join(folder, "compression.txt"), columns, min_rows=5000)
    time = table["time"]
    if time[-1] < LEVELS * STEP - 1e-12:
        raise MeasureError(f"the record ends at {time[-1] * 1e9:.1f} ns, before the last level")

    # gain at each level, over the last half of the level
    pin = []
    pout = []
    for level in range(LEVELS):
        start = level * STEP + SETTLE
        stop = (level + 1) * STEP
        keep = (time >= start) & (time <= stop)
        source_peak = float(np.median(table["amp"][keep]))
        if source_peak <= 0.0:
            raise MeasureError(f"no source amplitude in level {level}")
        pin.append(dbm(source_peak ** 2 / (8.0 * LOAD_OHM)))
        amplitude = tone_amplitude(time, table["ant"], F0, start, stop)
        pout.append(dbm(amplitude ** 2 / (2.0 * LOAD_OHM)))
    ip1db = input_p1db(pin, pout)
    gain = [out - into for into, out in zip(pin, pout)]

    # second harmonic at the antenna, 15 dBm level
    level_15 = int(np.argmin(np.abs(np.array(pin) - 15.0)))
    if abs(pin[level_15] - 15.0) > 0.1:
        raise MeasureError(f"no 15 dBm level in the sweep (nearest {pin[level_15]:.2f} dBm)")
    hd2 = harmonic_dbc(time, table["ant"], F0, 2, level_15 * STEP + SETTLE, (level_15 + 1) * STEP)

    # bypass stacks over the 20 dBm level, on and off throw
    level_20 = int(np.argmin(np.abs(np.array(pin) - 20.0)))
    if abs(pin[level_20] - 20.0) > 0.1:
        raise MeasureError(f"no 20 dBm level in the sweep (nearest {pin[level_20]:.2f} dBm)")
    keep = (time >= level_20 * STEP + SETTLE) & (time <= (level_20 + 1) * STEP)
    forward = [junction_forward(table, bypass, keep) for bypass in BYPASSES]
    diffusion_forward = worst([pair[0] for pair in forward], "max")
    well_forward = worst([pair[1] for pair in forward], "max")
    stress = [device_stress(table, bypass, keep) for bypass in BYPASSES]

    print(f"gain_small_db = {gain[0]:.4f}")
    print(f"gain_20dbm_db = {gain[level_20]:.4f}")
    print(f"bypass_junction_fwd_v = {diffusion_forward:.4f}")
    print(f"bypass_junction_ua = {1e6 * junction_current(table, diffusion_forward):.4g}")
    print(f"bypass_well_fwd_v = {well_forward:.4f}")
    print(f"bypass_vds_max_v = {worst([pair[0] for pair in stress], 'max'):.3f}")
    print(f"bypass_vg_max_v = {worst([pair[1] for pair in stress], 'max'):.3f}")
    print(f"hd2_15dbm_dbc = {hd2:.2f}")
    print(f"ip1db_dbm = {ip1db:.3f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"compression_post: {error}")
