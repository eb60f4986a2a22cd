import math

import numpy as np

from .arrays import waveform
from .errors import MeasureError
from .files import read_table
from .rf import input_p1db
from .spectra import harmonic_dbc, tone_amplitude
from .waveforms import worst

LOAD_OHM = 50.0
HD2_LEVEL_DBM = 15.0
STRESS_LEVEL_DBM = 20.0
LEVEL_TOLERANCE_DB = 0.1

# each bypass stack and the common gate node that it shorts
BYPASSES = {"xbystx": "gsc_tx", "xbyhtx": "ghc_tx", "xbysrx": "gsc_rx", "xbyhrx": "ghc_rx"}
STACK_NODES = ("xdrawn.x0", "xdrawn.x1", "xdrawn.x2", "xdrawn.gb1", "xdrawn.gb2", "xdrawn.gb3", "bb1", "bb2", "bb3", "bbv", "dnwb")


def _columns():
    columns = ["amp", "ant", "refb", "vrefs#branch"]
    for bypass, common in BYPASSES.items():
        columns += [f"xcore.{bypass}.{name}" for name in STACK_NODES]
        columns.append(f"xcore.{common}")
    return columns


COMPRESSION_COLUMNS = _columns()


def read_compression(path):
    """The table that the compression bench writes."""
    return read_table(path, COMPRESSION_COLUMNS, min_rows=5000)


def dbm(watts):
    if not watts > 0.0 or not math.isfinite(watts):
        raise MeasureError(f"power {watts} W has no level in dBm")
    return 10.0 * math.log10(watts / 1e-3)


def available_dbm(emf_peak, ohms=LOAD_OHM):
    """Power that a source of this open-circuit peak voltage gives a matched load."""
    return dbm(emf_peak ** 2 / (8.0 * ohms))


def delivered_dbm(peak, ohms=LOAD_OHM):
    """Power of a tone of this peak voltage across a load."""
    return dbm(peak ** 2 / (2.0 * ohms))


def level_powers(t, emf, out, f0_hz, step, settle, levels, ohms=LOAD_OHM):
    """Source and load power of each level of a stepped sweep, over the part of each level after settle."""
    t, emf = waveform(t, emf)
    if t[-1] < levels * step - 1e-12:
        raise MeasureError(f"the record ends at {t[-1] * 1e9:.1f} ns, before the last level")

    pin = []
    pout = []
    for level in range(levels):
        start = level * step + settle
        stop = (level + 1) * step
        keep = (t >= start) & (t <= stop)
        if not np.any(keep):
            raise MeasureError(f"no samples in level {level}")
        source_peak = float(np.median(emf[keep]))
        if source_peak <= 0.0:
            raise MeasureError(f"no source amplitude in level {level}")
        pin.append(available_dbm(source_peak, ohms))
        pout.append(delivered_dbm(tone_amplitude(t, out, f0_hz, start, stop), ohms))
    return pin, pout


def nearest_level(pin, target_dbm, tolerance_db=LEVEL_TOLERANCE_DB):
    """Index of the level nearest target_dbm, which must be within tolerance_db of it."""
    pin = np.asarray(pin, dtype=float)
    if pin.size == 0:
        raise MeasureError("no levels")
    index = int(np.argmin(np.abs(pin - target_dbm)))
    if not abs(pin[index] - target_dbm) <= tolerance_db:
        raise MeasureError(f"no {target_dbm:g} dBm level in the sweep (nearest {pin[index]:.2f} dBm)")
    return index


def stack_terminals(table, bypass, keep):
    """Drains, sources, gates and bodies of one bypass stack, drive side first, and its deep n-well.

    The last device is the well follower, whose drain and source are both on the common gate
    node and whose gate is the deep n-well.
    """
    def node(name):
        return table[f"xcore.{bypass}.{name}"][keep]

    common = table[f"xcore.{BYPASSES[bypass]}"][keep]
    well = node("dnwb")
    drains = [node("xdrawn.x0"), node("xdrawn.x1"), node("xdrawn.x2"), common]
    sources = [node("xdrawn.x1"), node("xdrawn.x2"), common, common]
    gates = [node("xdrawn.gb1"), node("xdrawn.gb2"), node("xdrawn.gb3"), well]
    bodies = [node("bb1"), node("bb2"), node("bb3"), node("bbv")]
    return drains, sources, gates, bodies, well


def junction_forward(drains, sources, bodies, well):
    """Largest forward bias of a drain or source junction, and of a well junction.

    A diffusion junction is forward biased when the body is above the drain or source. The well
    junctions are each p-well to the deep n-well, and the deep n-well to the substrate at 0 V.
    """
    well = np.asarray(well, dtype=float)
    diffusion = [np.max(np.asarray(body) - side) for body, drain, source in zip(bodies, drains, sources)
                 for side in (drain, source)]
    wells = [np.max(np.asarray(body) - well) for body in bodies] + [np.max(-well)]
    return worst(diffusion, "max"), worst(wells, "max")


def device_stress(drains, sources, gates, bodies):
    """Largest drain-source voltage, and largest voltage from a gate to its drain, source or body."""
    vds = [np.max(np.abs(np.asarray(drain) - source)) for drain, source in zip(drains, sources)]
    vg = [np.max(np.abs(np.asarray(gate) - side))
          for gate, drain, source, body in zip(gates, drains, sources, bodies)
          for side in (drain, source, body)]
    return worst(vds, "max"), worst(vg, "max")


def junction_current(bias, current, forward):
    """Junction current at a forward bias, from a reference device whose body is ramped up.

    A bias below the start of the ramp gives no current, and one beyond its end raises.
    """
    bias = np.asarray(bias, dtype=float)
    current = np.asarray(current, dtype=float)
    if bias.shape != current.shape or bias.ndim != 1 or len(bias) < 2:
        raise MeasureError("the reference ramp needs equal bias and current arrays of two points or more")
    if np.any(np.diff(bias) < 0.0):
        raise MeasureError("the reference bias does not rise")
    if forward <= bias[0]:
        return 0.0
    if forward > bias[-1]:
        raise MeasureError(f"forward bias {forward:.3f} V is beyond the reference ramp")
    return float(np.interp(forward, bias, current))


def compression_figures(table, f0_hz, step, settle, levels):
    """Gain, compression point and second harmonic of the sweep, and the bypass stacks' worst
    junction bias, junction current and device voltages at the 20 dBm level, in dB, dBm, V and A."""
    missing = [name for name in ["time", *COMPRESSION_COLUMNS] if name not in table]
    if missing:
        raise MeasureError(f"the table has no column {', '.join(missing)}")
    time = table["time"]

    # gain at each level
    pin, pout = level_powers(time, table["amp"], table["ant"], f0_hz, step, settle, levels)
    ip1db = input_p1db(pin, pout)
    gain = [out - into for into, out in zip(pin, pout)]

    # second harmonic at the antenna
    level_hd2 = nearest_level(pin, HD2_LEVEL_DBM)
    hd2 = harmonic_dbc(time, table["ant"], f0_hz, 2, level_hd2 * step + settle, (level_hd2 + 1) * step)

    # bypass stacks of both throws
    level_stress = nearest_level(pin, STRESS_LEVEL_DBM)
    keep = (time >= level_stress * step + settle) & (time <= (level_stress + 1) * step)
    forward = []
    stress = []
    for bypass in BYPASSES:
        drains, sources, gates, bodies, well = stack_terminals(table, bypass, keep)
        forward.append(junction_forward(drains, sources, bodies, well))
        stress.append(device_stress(drains, sources, gates, bodies))
    diffusion_forward = worst([pair[0] for pair in forward], "max")

    return {
        "gain_small": gain[0],
        "gain_20dbm": gain[level_stress],
        "junction_forward": diffusion_forward,
        "junction_current": junction_current(table["refb"], table["vrefs#branch"], diffusion_forward),
        "well_forward": worst([pair[1] for pair in forward], "max"),
        "vds_max": worst([pair[0] for pair in stress], "max"),
        "vg_max": worst([pair[1] for pair in stress], "max"),
        "hd2_15dbm": hd2,
        "ip1db": ip1db,
    }
