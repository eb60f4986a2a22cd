import os

import numpy as np

from .compression import FIGURE_WINDOW, drift_name, slow_drifts
from .errors import MeasureError
from .files import read_table
from .settled import off_margin, threshold_curve
from .waveforms import worst

# references at 0.1 uA per square: 2500 squares in the series reference, 720 in the shunt device.
# the series reference has the 12.5 um fingers, and so the model bin, of a drawn half
SERIES_TARGET_A = 250e-6
SHUNT_TARGET_A = 72e-6

SERIES = {
    "terminals": ["ant", "xrx.xdrawn.ns1", "xrx.xdrawn.ns2", "xrx.xdrawn.ns3", "rx"],
    "gates": [f"xrx.xdrawn.gs{index}" for index in range(1, 5)],
    "bodies": [f"xrx.bs{index}" for index in range(1, 5)],
}
SHUNT = {
    "terminals": ["tx", "xtx.xdrawn.nh1", "xtx.xdrawn.nh2", "xtx.xdrawn.nh3", None],
    "gates": [f"xtx.xdrawn.gh{index}" for index in range(1, 5)],
    "bodies": [f"xtx.bh{index}" for index in range(1, 5)],
}
STACK_COLUMNS = (["amp"] + [name for stack in (SERIES, SHUNT) for group in stack.values() for name in group if name]
                 + ["gsc_tx", "ghc_tx", "gsc_rx", "ghc_rx"])
THRESHOLD_COLUMNS = ["v(bref)", "v(gref)", "vdser#branch", "vdshu#branch"]


def read_threshold(path):
    return read_table(path, THRESHOLD_COLUMNS, min_rows=100, scale="v-sweep")


def stack_margins(table, stack, biases, thresholds, keep):
    """Margin of each device of an off stack over the kept samples, and its body bias and gate
    voltage at its worst instant."""
    time = table["time"][keep]
    ground = np.zeros_like(time)
    nodes = [table[name][keep] if name else ground for name in stack["terminals"]]
    return [off_margin(time, table[gate][keep], nodes[index], nodes[index + 1], table[body][keep], biases, thresholds)
            for index, (gate, body) in enumerate(zip(stack["gates"], stack["bodies"]))]


def stack_figures(table, sweep, slow, f0_hz=2e9):
    """Least threshold margin of the off devices over the end of a held run, and the drift of
    every slow node."""
    missing = [name for name in ["time", *STACK_COLUMNS] if name not in table]
    if missing:
        raise MeasureError(f"the held table has no column {', '.join(missing)}")
    curves = {
        "series": threshold_curve(sweep["v(bref)"], sweep["v(gref)"], sweep["vdser#branch"], SERIES_TARGET_A),
        "shunt": threshold_curve(sweep["v(bref)"], sweep["v(gref)"], sweep["vdshu#branch"], SHUNT_TARGET_A),
    }
    keep = table["time"] >= table["time"][-1] - FIGURE_WINDOW
    margins = {
        "series": stack_margins(table, SERIES, *curves["series"], keep),
        "shunt": stack_margins(table, SHUNT, *curves["shunt"], keep),
    }
    nodes, kinds = slow_drifts([table], slow, f0_hz)
    every = [entry for stack in margins.values() for entry in stack]
    return {
        "margins": margins,
        "vth_zero_bias": {name: float(np.interp(0.0, *curve)) for name, curve in curves.items()},
        "vth_margin": worst([entry[0] for entry in every], "min"),
        "vbs_peak": worst([entry[1] for entry in every], "max"),
        "drift": nodes,
        "drift_kind": kinds,
    }


def held_stack_figures(folder, level, slow, f0_hz=2e9):
    """Printed figures of the stack bench from the tables of its held run in folder."""
    columns = list(dict.fromkeys(STACK_COLUMNS + [node for group in slow.values() for node in group]))
    table = read_table(os.path.join(folder, f"stack_{level:g}.txt"), columns, min_rows=5000)
    sweep = read_threshold(os.path.join(folder, f"threshold_{level:g}.txt"))
    figures = stack_figures(table, sweep, slow, f0_hz)
    lines = []
    for name, stack in figures["margins"].items():
        for index, (margin, vbs, vgs) in enumerate(stack, start=1):
            lines += [(f"margin_{name}{index}_v", f"{margin:.4f}"), (f"vbs_{name}{index}_v", f"{vbs:.4f}"),
                      (f"vgs_{name}{index}_v", f"{vgs:.4f}")]
    lines += [(f"vth_{name}_v", f"{value:.4f}") for name, value in figures["vth_zero_bias"].items()]
    lines += [("vbs_peak_v", f"{figures['vbs_peak']:.4f}"), ("vth_margin_v", f"{figures['vth_margin']:.4f}")]
    lines += [(drift_name(node), f"{1e3 * value:.4f}") for node, value in figures["drift"].items()]
    lines += [(f"drift_{kind}_mv", f"{1e3 * value:.4f}") for kind, value in figures["drift_kind"].items()]
    return lines
