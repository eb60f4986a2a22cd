"""Write doc/datasheet.rst and its plots from the last sign-off run, the sweeps and the model's fit."""

import argparse
import csv
import datetime
import math
import re
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from trsw_measures import read_table, read_touchstone  # noqa: E402
from trsw_measures.spectra import envelope  # noqa: E402
from trsw_measures.waveforms import crossing  # noqa: E402

F0 = 2e9
CORNERS = ["tt_1v80_27", "ss_1v62_m40", "ss_1v62_85", "ff_1v98_85"]
COMPRESSION_CORNERS = ["tt_1v80_27", "ff_1v98_85"]
FIGURE_SIZE = (6.0, 3.6)

# rows of the performance table, in the order a reader looks for them
TABLE = [
    ("switch_time", "Turn-on time, CTRL at 50% to RF envelope at 90%"),
    ("switch_time_retrigger", "Turn-on after a second CTRL edge at 80% of the pulse"),
    ("insertion_loss", "Insertion loss at 2 GHz, bypass off"),
    ("isolation", "Isolation at 2 GHz"),
    ("p1db", "Input 1 dB compression at 2 GHz"),
    ("cal_cycles", "Calibration time"),
    ("cal_excess", "Width at the settled code less the replica's settling time"),
    ("cal_shortfall", "Replica's settling time less the width one code below"),
    ("powerup_excess", "Width on a CTRL edge after power-up less the replica's settling time"),
    ("powerup_shortfall", "Replica's settling time less the width one code below, after power-up"),
    ("static_current", "Static current, both supplies, clock stopped"),
    ("edge_charge", "Supply charge per CTRL edge"),
    ("model_agreement", "Model turn-on against the transistors'"),
    ("hd2_stretch", "Second harmonic at 15 dBm input (model)"),
]


def limits():
    """Every row's limit, unit and corners, from the locked rows and the project's own."""
    rows = {}
    for name in ["signoff/trswitch.limits.toml", "signoff/trswitch.toml"]:
        with open(ROOT / name, "rb") as handle:
            for row in tomllib.load(handle).get("spec", []):
                rows[row["name"]] = row
    return rows


def read_values(path):
    """values.csv of a sign-off run: row, where, value, unit, netlist."""
    if not path.is_file():
        raise SystemExit(f"datasheet: {path} is missing; run make signoff first")
    values = {}
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            if record["value"] in ("", None):
                continue
            values.setdefault(record["row"], []).append(
                (record["where"], float(record["value"]), record["unit"], record["netlist"]))
    return values


def worst(row, entries):
    """The entry that is worst against the row's limit."""
    if "max" in row and "min" not in row:
        return max(entries, key=lambda entry: entry[1])
    if "min" in row and "max" not in row:
        return min(entries, key=lambda entry: entry[1])
    low, high = row.get("min", -math.inf), row.get("max", math.inf)
    return min(entries, key=lambda entry: min(entry[1] - low, high - entry[1]))


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    parts = []
    if "min" in row:
        parts.append(f">= {row['min']:g}{unit}")
    if "max" in row:
        parts.append(f"<= {row['max']:g}{unit}")
    text = " and ".join(parts)
    return f"{text} (stretch)" if row.get("stretch") else text


# benches that carry the drawn throw and bypass stack: the throw on its extraction, the bypass stack
# on Magic's netlist, every other block as its schematic
DRAWN_BENCHES = {"switching", "sparam", "compression", "stack", "static", "powerup"}


def source_text(row):
    bench = row["figure"].split(".")[0]
    if bench == "model":
        return "model, parameters from block runs"
    return "extracted throw and bypass" if bench in DRAWN_BENCHES else "schematic"


def log_figures(path):
    """Figures that a bench printed as 'name = number' in its log."""
    figures = {}
    if path.is_file():
        for line in path.read_text(errors="replace").splitlines():
            match = re.match(r"^([a-z][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$", line.strip())
            if match:
                figures[match.group(1)] = float(match.group(2))
    return figures


def corner_figures(run, bench, corners=CORNERS):
    """Each corner's printed figures of a command bench."""
    return {corner: log_figures(run / "spec" / bench / corner / "command.log") for corner in corners}


def settle_text(run):
    """Loss recovery after the edges: the model's time to 0.1 dB and the transistors' excess loss."""
    model = corner_figures(run, "model")
    switching = corner_figures(run, "switching")
    rows = []
    for corner in CORNERS:
        transistor = switching[corner]
        fitted = model[corner]
        if "excess_loss_100ns_db" not in transistor or "loss_settle_ns" not in fitted:
            raise SystemExit(f"datasheet: the switching or model run at {corner} printed no loss recovery")
        rows.append((corner, f"{transistor['excess_loss_100ns_db']:.2f}", f"{transistor['excess_loss_400ns_db']:.2f}",
                     f"{fitted['excess_loss_100ns_db']:.2f}", f"{fitted['loss_settle_ns']:.0f}"))
    return table(("Corner", "Excess loss at 100 ns, transistors (dB)", "At 400 ns, transistors (dB)",
                  "At 100 ns, model (dB)", "Within 0.1 dB after, model (ns)"), rows)


# plots

def save(plot, output):
    plot.tight_layout()
    plot.savefig(output, dpi=90)
    plt.close(plot)


def turn_on_plot(run, corner, output):
    """Normalised RF envelopes of both throws after their control edges."""
    folder = run / "spec" / "switching" / corner
    whole = read_table(folder / "switching.txt", ["ctrl", "ant", "cal_done"], min_rows=1000)
    receive = read_table(folder / "receive.txt", ["ctrl", "rx"], min_rows=1000)
    settled_tx = read_table(folder / "settled_tx.txt", ["ant"], min_rows=100)
    settled_rx = read_table(folder / "settled_rx.txt", ["rx"], min_rows=100)
    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    # the whole-switch run drives rf for 260 ns after its edge
    for label, table, column, final_table, edge, window in (
            ("ANT, transmit throw", whole, "ant", settled_tx, "rise", 250e-9),
            ("RX, receive throw", receive, "rx", settled_rx, "fall", 400e-9)):
        time = table["time"]
        level = 0.5 * float(np.max(table["ctrl"]))
        after = None
        if column == "ant":
            after = crossing(time, table["cal_done"], level, "rise")
        start = crossing(time, table["ctrl"], level, edge, after)
        final_time, final_amplitude = envelope(final_table["time"], final_table[column], F0)
        final = float(np.mean(final_amplitude[len(final_amplitude) // 2:]))
        centre, amplitude = envelope(time, table[column], F0)
        keep = (centre > start - 20e-9) & (centre < start + window)
        axes.plot((centre[keep] - start) * 1e9, amplitude[keep] / final, label=label)
    axes.axhline(0.9, color="grey", linewidth=0.8, linestyle="--")
    axes.set_xlabel("time from CTRL at 50% (ns)")
    axes.set_ylabel("envelope / settled envelope")
    axes.set_title(f"Turn-on, {corner}")
    axes.legend(loc="lower right")
    axes.grid(alpha=0.3)
    save(figure, output)


def sparam_plot(run, output):
    """Insertion loss and isolation against frequency at every corner."""
    figure, (loss_axes, isolation_axes) = plt.subplots(1, 2, figsize=(7.5, 3.4))
    for corner in CORNERS:
        folder = run / "spec" / "sparam" / corner
        on = read_touchstone(folder / "tx_on_tx.s2p", 5)
        off = read_touchstone(folder / "tx_on_rx.s2p", 5)
        frequency = on.f / 1e9
        loss_axes.plot(frequency, -20 * np.log10(np.abs(on.s[:, 1, 0])), marker="o", label=corner)
        isolation_axes.plot(frequency, -20 * np.log10(np.abs(off.s[:, 1, 0])), marker="o", label=corner)
    loss_axes.set_title("Insertion loss, ANT to TX")
    loss_axes.set_ylabel("dB")
    isolation_axes.set_title("Isolation, ANT to RX")
    for axes in (loss_axes, isolation_axes):
        axes.set_xlabel("frequency (GHz)")
        axes.grid(alpha=0.3)
    isolation_axes.legend(fontsize=7)
    save(figure, output)


def width_plot(run, output):
    """One-shot width against code beside the replica's settling time, at every corner."""
    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    for corner in CORNERS:
        widths = log_figures(run / "spec" / "oneshot" / corner / "run.log")
        codes = [code for code in range(32) if f"width_code{code}" in widths]
        if len(codes) != 32:
            raise SystemExit(f"datasheet: the one-shot run at {corner} printed {len(codes)} of 32 widths")
        line, = axes.plot(codes, [widths[f"width_code{code}"] for code in codes], marker=".", label=corner)
        settle = log_figures(run / "spec" / "replica" / corner / "run.log").get("replica_settle_ns")
        if settle is None:
            raise SystemExit(f"datasheet: the replica run at {corner} printed no settling time")
        axes.axhline(settle, color=line.get_color(), linestyle="--", linewidth=0.8)
    axes.set_xlabel("code")
    axes.set_ylabel("width (ns)")
    axes.set_title("One-shot width, and replica settling time (dashed)")
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3)
    save(figure, output)


def linearity(run, sweeps, output_folder, run_name):
    """Gain against input power at the corners the compression bench runs, and the sweeps' table."""
    plot, axes = plt.subplots(figsize=FIGURE_SIZE)
    rows = []
    for corner, figures in corner_figures(run, "compression", COMPRESSION_CORNERS).items():
        levels = sorted(float(match.group(1)) for name in figures
                        if (match := re.fullmatch(r"gain_([0-9.]+)dbm_db", name)))
        if "gain_small_db" not in figures or not levels:
            raise SystemExit(f"datasheet: the compression run at {corner} printed no gains")
        powers = [0.0, *levels]
        gains = [figures["gain_small_db"], *(figures[f"gain_{level:g}dbm_db"] for level in levels)]
        axes.plot(powers, gains, marker="o", label=corner)
        bound = ">= " if figures.get("ip1db_lower_bound") else ""
        rows.append((corner, f"{figures['gain_small_db']:.3f}", f"{bound}{figures['ip1db_dbm']:.2f}",
                     f"{figures['hd2_dbc']:.1f}"))
    axes.set_xlabel("available input power (dBm)")
    axes.set_ylabel("gain, ANT to TX (dB)")
    axes.set_title("Gain from settled bias at each held level")
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3)
    save(plot, output_folder / "datasheet_gain.png")
    if not sweeps.is_file():
        raise SystemExit(f"datasheet: {sweeps} is missing; run make sweeps first")
    text = table(("Corner", "Small-signal gain (dB)", "Input P1dB (dBm)", "HD2 at 15 dBm (dBc)"), rows)
    caption = (f"Gain against available input power, transmit throw, each level held from its stored "
               f"settled bias, extracted throw and bypass ({run_name}, compression bench).")
    return ("The compression bench holds each level from node voltages stored at settled bias, so "
            "P1dB comes from a few held levels around compression (0, 15, 20 and 24 dBm) and is "
            "interpolated between them. A P1dB marked >= lies above the highest held level.\n\n"
            + text + "\n" + figure("datasheet_gain.png", caption) + "\n"
            + f"The sweeps' table ({sweeps.name}, written by make sweeps) gives the same figures at "
            "every corner and crossing, with the runs that are still missing.\n")


# the document

PORTS = [
    ("ANT, TX, RX", "RF", "0 V DC", "50 ohm ports, DC-coupled to the terminations"),
    ("CTRL", "input", "1.8 V", "high connects TX to ANT, low connects RX to ANT"),
    ("CLK", "input", "1.8 V", "10 MHz calibration clock, may be stopped after CAL_DONE"),
    ("RST_N", "input", "1.8 V", "low holds the calibration logic in reset; calibration starts when it rises"),
    ("IBIAS", "input", "", "2 uA into the pin, from VDD18"),
    ("CAL_DONE", "output", "1.8 V", "high once the code has settled"),
    ("CAL_CODE4 to CAL_CODE0", "output", "1.8 V", "settled one-shot code"),
    ("CAL_ERR", "output", "1.8 V", "high when the search ended without a valid decision"),
    ("VDD18", "supply", "1.62 to 1.98 V", "logic, level shifter inputs, one-shot"),
    ("VDDH", "supply", "2.97 to 3.63 V", "gate drive, bypass, replica"),
    ("VSS", "ground", "0 V", "substrate and RF ground"),
]


def table(header, rows):
    """An RST list table."""
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for record in [header, *rows]:
        lines.append(f"   * - {record[0]}")
        lines.extend(f"     - {cell}" for cell in record[1:])
    return "\n".join(lines) + "\n"


def figure(name, caption):
    return f".. figure:: {name}\n   :width: 90%\n\n   {caption}\n"


def performance(values, rows, run_name, run):
    bounded = any(figures.get("ip1db_lower_bound") for figures in corner_figures(run, "compression",
                                                                                  COMPRESSION_CORNERS).values())
    records = []
    for name, label in TABLE:
        row = rows.get(name)
        entries = values.get(name)
        if row is None:
            continue
        if not entries:
            records.append((label, limit_text(row), "not measured", "", "", run_name))
            continue
        where, value, unit, netlist = worst(row, entries)
        text = f"{value:.4g} {unit}".strip()
        if name == "p1db" and bounded:
            text = f">= {text} (the highest held level)"
        records.append((label, limit_text(row), text, where, source_text(row), run_name))
    return table(("Parameter", "Limit", "Worst", "Where", "Source", "Run"), records)


def write(run, sweeps, output_folder):
    rows = limits()
    values = read_values(run / "spec" / "values.csv")
    stamp = datetime.date.fromtimestamp((run / "spec" / "values.csv").stat().st_mtime).isoformat()
    run_name = f"sign-off run {stamp}"

    worst_corner = worst(rows["switch_time"], values["switch_time"])[0]
    turn_on_plot(run, worst_corner, output_folder / "datasheet_turn_on.png")
    sparam_plot(run, output_folder / "datasheet_sparam.png")
    width_plot(run, output_folder / "datasheet_width.png")

    text = DOCUMENT.format(
        settle_text=settle_text(run),
        linearity=linearity(run, sweeps, output_folder, run_name),
        ports=table(("Port", "Direction", "Level", "Function"), PORTS),
        performance=performance(values, rows, run_name, run),
        run=run_name,
        worst_corner=worst_corner,
        turn_on=figure("datasheet_turn_on.png", f"RF envelopes after each control edge at {worst_corner}, "
                       f"extracted throw and bypass ({run_name}, switching bench)."),
        sparam=figure("datasheet_sparam.png", f"Insertion loss and isolation at every corner, extracted throw "
                      f"({run_name}, sparam bench)."),
        width=figure("datasheet_width.png", f"One-shot width against code, with the replica's settling time at "
                     f"each corner, schematic ({run_name}, oneshot and replica benches)."),
        throw=figure("trsw_throw.png", "The drawn throw (make layout)."),
    )
    (output_folder / "datasheet.rst").write_text(text)


DOCUMENT = """\
.. generated by tools/datasheet.py (make datasheet) from the last sign-off run; edit the generator

sabre_trswitch datasheet
========================

sabre_trswitch is a single-pole double-throw transmit/receive switch for 2 GHz on SKY130, delivered as a
hard macro. Each throw is a stack of four thick-oxide series devices and a shunt stack, each device in its
own p-well inside a deep n-well, with a large per-gate resistor and a common gate resistor that keep the
loss and harmonics low. A narrow bypass stack shorts the common gate resistors for the width of a one-shot
pulse at every control edge, so the gates move in tens of nanoseconds instead of microseconds. At power-up
a calibration sets the one-shot width just above the settling time of a replica of the bypassed gate
network.

Ports
-----

{ports}
Rules of use
------------

RST_N must rise at least 2.25 us after the later of VDD18, VDDH and IBIAS has reached its level. The
one-shot's bias takes about 2 us to settle after VDD18 rises, and a trial run on a low bias leaves the
code short with CAL_ERR low. CTRL must be held still until CAL_DONE is high, because the calibration
uses the one-shot and the replica. CLK may be stopped once CAL_DONE is high. The settled code stays
until RST_N is asserted again. The turn-on figures hold for a code found at the VDDH of use, so RST_N
is pulsed to calibrate again after VDDH has moved.

Performance
-----------

Every figure is the worst over the four corners (tt_1v80_27, ss_1v62_m40, ss_1v62_85, ff_1v98_85)
unless the row names fewer, and is taken after calibration. The source column says whether the figure
comes from the schematic, from the extracted throw and bypass stack, or from the model.

{performance}
Switching
---------

{turn_on}
The loss stays above its settled value for a while after each edge, because the bypass follower stops
a rising series gate near VDDH less a threshold and the common gate resistor finishes the edge. The
model carries the same follower top and common resistor, so it reproduces the slow tail.

{settle_text}

Frequency response
------------------

{sparam}
Calibration
-----------

{width}
Linearity
---------

{linearity}
Noise
-----

A passive switch's noise figure equals its loss. ngspice reads low or invalid noise for fully-on
nfet_g5v0d10v5 devices, so no transistor-level noise figure is given.

Stability and start-up
----------------------

The macro contains no feedback amplifier and no self-biased block, so no stability or start-up figure
applies. The comparator's preamplifier stages are open loop and auto-zeroed. The whole macro is run from
0 V with either supply first, and its calibration after that power-up is in the performance table.

Layout
------

{throw}
"""


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", type=Path, default=ROOT / "build" / "signoff" / "trswitch",
                        help="folder of the sign-off run of signoff/trswitch.toml")
    parser.add_argument("--sweeps", type=Path, default=ROOT / "doc" / "sweeps.csv", help="the sweeps' table")
    parser.add_argument("--output", type=Path, default=ROOT / "doc", help="folder for the datasheet and its plots")
    arguments = parser.parse_args()
    write(arguments.run, arguments.sweeps, arguments.output)
    print(f"datasheet: wrote {arguments.output / 'datasheet.rst'} from {arguments.run}")


if __name__ == "__main__":
    main()
