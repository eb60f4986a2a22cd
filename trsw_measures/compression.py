import math
import os

import numpy as np

from .errors import MeasureError
from .files import read_table
from .rf import input_p1db_bound
from .settled import drift
from .spectra import harmonic_dbc, tone_amplitude
from .waveforms import worst

LOAD_OHM = 50.0
HD2_LEVEL_DBM = 15.0
STRESS_LEVEL_DBM = 20.0
LEVEL_TOLERANCE_DB = 0.1

# each bypass stack and the common gate node that it shorts
BYPASSES = {"xbystx": "gsc_tx", "xbyhtx": "ghc_tx", "xbysrx": "gsc_rx", "xbyhrx": "ghc_rx"}
STACK_NODES = ("xdrawn.x0", "xdrawn.x1", "xdrawn.x2", "xdrawn.gb1", "xdrawn.gb2", "xdrawn.gb3", "bb1", "bb2", "bb3", "bbv", "dnwb")


THROW_WELLS = ("bs1", "bs2", "bs3", "bs4", "dnws", "bh1", "bh2", "bh3", "bh4", "dnwh")

# off stacks of the transmit state, each from its swinging end
OFF_STACKS = {
    "rx_series": {"terminals": ["ant", "xcore.xthrx.xdrawn.ns1", "xcore.xthrx.xdrawn.ns2", "xcore.xthrx.xdrawn.ns3", "rx"],
                  "bodies": [f"xcore.xthrx.bs{index}" for index in range(1, 5)]},
    "tx_shunt": {"terminals": ["tx", "xcore.xthtx.xdrawn.nh1", "xcore.xthtx.xdrawn.nh2", "xcore.xthtx.xdrawn.nh3", None],
                 "bodies": [f"xcore.xthtx.bh{index}" for index in range(1, 5)]},
}

# figures over the last 50 ns of a held run, and the last 10 ns of the small-signal run
FIGURE_WINDOW = 50e-9
SMALL_WINDOW = 10e-9


def _columns():
    columns = ["amp", "ant"]
    for bypass, common in BYPASSES.items():
        columns += [f"xcore.{bypass}.{name}" for name in STACK_NODES]
        columns.append(f"xcore.{common}")
    columns += [f"xcore.{throw}.{well}" for throw in ("xthtx", "xthrx") for well in THROW_WELLS]
    columns += [name for stack in OFF_STACKS.values() for name in stack["terminals"] if name]
    return list(dict.fromkeys(columns))


COMPRESSION_COLUMNS = _columns()
SMALL_SIGNAL_COLUMNS = ["amp", "ant"]
REFERENCE_COLUMNS = ["refb", "vrefs#branch"]


def read_compression(path):
    """The table of one held level of the compression bench."""
    return read_table(path, COMPRESSION_COLUMNS, min_rows=5000)


def read_small_signal(path):
    """The table of the compression bench's small-signal run."""
    return read_table(path, SMALL_SIGNAL_COLUMNS, min_rows=500)


def read_reference(path):
    """The junction reference's sweep of body bias."""
    return read_table(path, REFERENCE_COLUMNS, min_rows=100, scale="v-sweep")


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
    """Junction current at a forward bias, from a reference device whose body is swept up.

    A bias below the start of the sweep gives no current, and one beyond its end raises.
    """
    bias = np.asarray(bias, dtype=float)
    current = np.asarray(current, dtype=float)
    if bias.shape != current.shape or bias.ndim != 1 or len(bias) < 2:
        raise MeasureError("the reference sweep needs equal bias and current arrays of two points or more")
    if np.any(np.diff(bias) < 0.0):
        raise MeasureError("the reference bias does not rise")
    if forward <= bias[0]:
        return 0.0
    if forward > bias[-1]:
        raise MeasureError(f"forward bias {forward:.3f} V is beyond the reference sweep")
    return float(np.interp(forward, bias, current))


def level_gain(table, f0_hz, window=FIGURE_WINDOW, ohms=LOAD_OHM):
    """Available source power and load power over the last window of a run, in dBm."""
    time = table["time"]
    end = time[-1]
    if end - window < time[0]:
        raise MeasureError(f"the record of {(end - time[0]) * 1e9:.1f} ns is shorter than {window * 1e9:g} ns")
    keep = time >= end - window
    source_peak = float(np.median(np.abs(table["amp"][keep])))
    if not source_peak > 0.0:
        raise MeasureError("no source amplitude")
    return (available_dbm(source_peak, ohms),
            delivered_dbm(tone_amplitude(time, table["ant"], f0_hz, end - window, end), ohms))


def slow_drifts(tables, slow, f0_hz):
    """Drift of every slow node over the last 500 ns, the largest over the held runs, and the
    largest of each kind."""
    nodes = {}
    for group in slow.values():
        for node in group:
            changes = []
            for table in tables:
                if node not in table:
                    raise MeasureError(f"the held table has no column {node}")
                changes.append(drift(table["time"], table[node], f0_hz))
            nodes[node] = max(changes, key=abs)
    kinds = {kind: worst([abs(nodes[node]) for node in group], "max") for kind, group in slow.items()}
    return nodes, kinds


def off_junctions(table, keep):
    """Largest forward bias of each off throw device's p-well over its lower terminal."""
    result = {}
    for name, stack in OFF_STACKS.items():
        nodes = [table[node][keep] if node else np.zeros(int(np.count_nonzero(keep))) for node in stack["terminals"]]
        for index, body in enumerate(stack["bodies"]):
            low = np.minimum(nodes[index], nodes[index + 1])
            result[f"{name}{index + 1}"] = worst(table[body][keep] - low, "max")
    return result


def bypass_stress(table, keep):
    """Worst diffusion and well junction forward bias, drain-source voltage and gate voltage of
    the bypass stacks over the kept samples."""
    forward = []
    stress = []
    for bypass in BYPASSES:
        drains, sources, gates, bodies, well = stack_terminals(table, bypass, keep)
        forward.append(junction_forward(drains, sources, bodies, well))
        stress.append(device_stress(drains, sources, gates, bodies))
    return (worst([pair[0] for pair in forward], "max"), worst([pair[1] for pair in forward], "max"),
            worst([pair[0] for pair in stress], "max"), worst([pair[1] for pair in stress], "max"))


def compression_figures(small, held, reference, f0_hz, slow):
    """Gains, compression point, second harmonic at 15 dBm, bypass stress at 20 dBm and the drift
    of every slow node, from a small-signal run and runs held from settled bias.

    held maps each level in dBm to its table. The compression point is interpolated between the
    small-signal gain and the gains at the end of the held runs. When the gain has not fallen by
    1 dB at the highest held level, that level is returned as a lower bound.
    """
    for level in (HD2_LEVEL_DBM, STRESS_LEVEL_DBM):
        if level not in held:
            raise MeasureError(f"no run held at {level:g} dBm")
    levels = sorted(held)
    into, out = level_gain(small, f0_hz, SMALL_WINDOW)
    pin = [into]
    pout = [out]
    gain = {}
    for level in levels:
        into, out = level_gain(held[level], f0_hz)
        if not abs(into - level) <= LEVEL_TOLERANCE_DB:
            raise MeasureError(f"the {level:g} dBm run has {into:.2f} dBm available")
        pin.append(into)
        pout.append(out)
        gain[level] = out - into
    ip1db, bounded = input_p1db_bound(pin, pout)

    # second harmonic at the antenna
    table = held[HD2_LEVEL_DBM]
    end = table["time"][-1]
    hd2 = harmonic_dbc(table["time"], table["ant"], f0_hz, 2, end - FIGURE_WINDOW, end)

    # bypass stacks of both throws
    table = held[STRESS_LEVEL_DBM]
    keep = table["time"] >= table["time"][-1] - FIGURE_WINDOW
    junction, well, vds, vg = bypass_stress(table, keep)

    nodes, kinds = slow_drifts([held[level] for level in levels], slow, f0_hz)
    wells = {}
    for level in (HD2_LEVEL_DBM, STRESS_LEVEL_DBM):
        run = held[level]
        wells[level] = off_junctions(run, run["time"] >= run["time"][-1] - FIGURE_WINDOW)
    return {
        "off_wells": wells,
        "gain_small": pout[0] - pin[0],
        "gain": gain,
        "junction_forward": junction,
        "junction_current": junction_current(reference["refb"], reference["vrefs#branch"], junction),
        "well_forward": well,
        "vds_max": vds,
        "vg_max": vg,
        "hd2_15dbm": hd2,
        "ip1db": ip1db,
        "ip1db_bound": bounded,
        "drift": nodes,
        "drift_kind": kinds,
    }


def held_compression_figures(folder, levels, slow, f0_hz=2e9):
    """Printed figures of the compression bench from the tables of its runs in folder."""
    small = read_small_signal(os.path.join(folder, "compression_0.txt"))
    held = {level: read_compression(os.path.join(folder, f"compression_{level:g}.txt")) for level in levels}
    reference = read_reference(os.path.join(folder, "reference.txt"))
    figures = compression_figures(small, held, reference, f0_hz, slow)
    lines = [("gain_small_db", f"{figures['gain_small']:.4f}")]
    lines += [(f"gain_{level:g}dbm_db", f"{figures['gain'][level]:.4f}") for level in levels]
    lines += [
        ("bypass_junction_fwd_v", f"{figures['junction_forward']:.4f}"),
        ("bypass_junction_ua", f"{1e6 * figures['junction_current']:.4g}"),
        ("bypass_well_fwd_v", f"{figures['well_forward']:.4f}"),
        ("bypass_vds_max_v", f"{figures['vds_max']:.3f}"),
        ("bypass_vg_max_v", f"{figures['vg_max']:.3f}"),
        ("hd2_dbc", f"{figures['hd2_15dbm']:.2f}"),
        ("ip1db_dbm", f"{figures['ip1db']:.3f}"),
        ("ip1db_lower_bound", f"{int(figures['ip1db_bound'])}"),
    ]
    lines += [(f"pwell_fwd_{device}_{level:g}dbm_v", f"{value:.4f}")
              for level, devices in figures["off_wells"].items() for device, value in devices.items()]
    lines += [(drift_name(node), f"{1e3 * value:.4f}") for node, value in figures["drift"].items()]
    lines += [(f"drift_{kind}_mv", f"{1e3 * value:.4f}") for kind, value in figures["drift_kind"].items()]
    return lines


def drift_name(node):
    """Figure name of a slow node's drift in mV, such as drift_thtx_bs1_mv for xcore.xthtx.bs1."""
    parts = node.removeprefix("xcore.").split(".")
    return "drift_" + "_".join(part.removeprefix("x") if len(parts) > 1 else part for part in parts) + "_mv"
