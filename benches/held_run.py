import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from trsw_measures import MeasureError, read_table, whole_period_mean

from switching_run import SPICEINIT, simulate
from switching_run import deck as template_deck

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
SETTLED = BENCHES / "settled"

PERIOD = 0.5e-9
HOLD = 550e-9
SMALL_HOLD = 30e-9

# held levels of each bench, in dBm. compression adds a small-signal run from the operating point,
# where nothing rectifies and the bias is the DC one
LEVELS = {"compression": (15, 20, 24), "stack": (20,)}
PREFIX = {"compression": "xcore.", "stack": ""}

# search: held runs, the slow nodes averaged over ten periods at five times over their last microsecond
SEARCH_HOLD = 1500e-9
SEARCH_LONG_HOLD = 4000e-9
OFFSETS = (1000e-9, 750e-9, 500e-9, 250e-9, 0.0)
MEAN_SPAN = 10 * PERIOD
TOLERANCE_V = 1e-3
EXTRAPOLATE_BELOW_V = 30e-3
STEP_BOUND = 20.0
MAX_RUNS = 8

# restart from a stored state. The kit's FETs keep their junctions on internal body nodes, which
# .ic cannot set and the operating point puts on the well, so their charge moves the wells by
# several mV in the first period. The start is corrected until a short run lands on the state.
RESTART_PERIODS = 4
RESTART_TOLERANCE_V = 0.1e-3
RESTART_RUNS = 6

SOURCE_LINE = re.compile(r"^[vb]\S*\s+(\S+)\s+0\s", re.IGNORECASE)
SAMPLE_LINE = re.compile(r"^s_(\d+)_(\d+)\s*=\s*(\S+)")


def slow_nodes(bench):
    """Off common gate nodes, p-wells and deep n-wells of a bench, by kind."""
    prefix = PREFIX[bench]
    throws, bypasses = (("xthtx", "xthrx"), ("xbystx", "xbyhtx", "xbysrx", "xbyhrx")) if bench == "compression" \
        else (("xtx", "xrx"), ("xbstx", "xbhtx", "xbsrx", "xbhrx"))
    return {
        "gate": [f"{prefix}{name}" for name in ("gsc_tx", "ghc_tx", "gsc_rx", "ghc_rx")],
        "pwell": [f"{prefix}{throw}.{well}" for throw in throws for well in ("bs1", "bs2", "bs3", "bs4", "bh1", "bh2",
                                                                             "bh3", "bh4")]
        + [f"{prefix}{bypass}.{well}" for bypass in bypasses for well in ("bb1", "bb2", "bb3", "bbv")],
        "dnwell": [f"{prefix}{throw}.{well}" for throw in throws for well in ("dnws", "dnwh")]
        + [f"{prefix}{bypass}.dnwb" for bypass in bypasses],
    }


def start_path(bench, corner, level):
    return SETTLED / f"{bench}_{corner}_{level:g}dbm.ic"


def deck(bench, folder, name, level, start=None, hold=None, control=None):
    """A deck from the bench's template, with the corner's header and netlist, the level, the
    start and the hold set, and its control section replaced if one is given."""
    title, body = (BENCHES / f"{bench}.sp").read_text().split("\n", 1)
    body = body.replace("$ROOT", str(ROOT))
    body, count = re.subn(r"^\.param level_dbm=.*$", f".param level_dbm={level:g}", body, flags=re.MULTILINE)
    if count != 1:
        raise MeasureError(f"{bench}.sp has no single .param level_dbm")
    circuit, rest = body.split("\n.control", 1)
    if start:
        circuit += f"\n* settled start\n.include {start}\n"
    if control is None:
        control = ".control" + rest
        if hold is not None:
            control, count = re.subn(r"^set hold = .*$", f"set hold = {hold * 1e9:.6g}n", control, flags=re.MULTILINE)
            if count != 1:
                raise MeasureError(f"{bench}.sp has no single 'set hold' line")
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    path = folder / name
    path.write_text(f"{title}\n.include {header}\n.include {netlist}\n{circuit}\n{control}")
    return path



# held runs of the bench

def held_runs(bench, corner, folder, levels):
    """Each level from its stored state, and the small-signal run of the compression bench. Returns
    the tables and the largest miss of a slow node after each restart."""
    tables = {}
    misses = {}
    nodes = None
    for level in levels:
        stored = start_path(bench, corner, level)
        if not stored.is_file():
            raise MeasureError(f"no settled start {stored.relative_to(ROOT)}; find it with "
                               f"python3 tools/settle_bias.py {bench} --corner {corner} --level {level:g}")
        nodes = nodes or state_nodes(bench, folder, level)
        state = read_start(stored)
        missing = [node for node in nodes if node not in state]
        if missing:
            raise MeasureError(f"{stored.relative_to(ROOT)} has no {missing[0]} and {len(missing) - 1} other "
                               f"nodes; find it again with python3 tools/settle_bias.py {bench} --corner {corner} "
                               f"--level {level:g}")
        # a miss over the search's tolerance is judged by the restart row, as a stale start
        start, misses[level] = restart(bench, folder, level, nodes, state, f"{bench}_{level:g}")
        path = folder / f"{bench}_{level:g}_start.ic"
        write_start(path, start, [f"start of the held run from {stored.relative_to(ROOT)}, corrected by held_run.py "
                                  f"to land on it after {RESTART_PERIODS} periods"])
        simulate(deck(bench, folder, f"{bench}_{level:g}.sp", level, path, HOLD))
        tables[level] = folder / f"{bench}_{level:g}"
        (folder / "held.txt").rename(tables[level].with_suffix(".txt"))
        if (folder / "threshold.txt").is_file():
            (folder / "threshold.txt").rename(folder / f"threshold_{level:g}.txt")
    if bench == "compression":
        simulate(deck(bench, folder, f"{bench}_0.sp", 0, None, SMALL_HOLD))
        (folder / "held.txt").rename(folder / f"{bench}_0.txt")

        # the junction reference is swept in a deck of its own, because a ramp beside the tone
        # cuts time steps and moves the settled bias with the grid's phase
        simulate(template_deck("junction_reference.sp", folder, "reference_run.sp"))
    return tables, misses


def figures(bench, folder, levels):
    if bench == "compression":
        from trsw_measures.compression import held_compression_figures
        return held_compression_figures(folder, levels, slow_nodes(bench))
    from trsw_measures.stack import held_stack_figures
    return held_stack_figures(folder, levels[0], slow_nodes(bench))


# search for the settled start

def driven_nodes(bench):
    body = (BENCHES / f"{bench}.sp").read_text().split("\n.control", 1)[0]
    return {match.group(1).lower() for line in body.splitlines() if (match := SOURCE_LINE.match(line))}


def settings(bench):
    """The option lines and the time step of the bench's own control section, for its searches."""
    control = (BENCHES / f"{bench}.sp").read_text().split("\n.control", 1)[1]
    options = [line for line in control.splitlines() if line.startswith("option ")]
    match = re.search(r"^tran (\S+) \$hold", control, re.MULTILINE)
    if not match:
        raise MeasureError(f"{bench}.sp has no 'tran STEP $hold' line")
    return options, match.group(1)


def state_nodes(bench, folder, level):
    """Every node that no source sets, from the initial solution of a one-step run."""
    options, step = settings(bench)
    control = "\n".join([".control", "set num_threads=1", *options, f"tran {step} {step}", ".endc", ".end", ""])
    text = simulate(deck(bench, folder, f"nodes_{level:g}.sp", level, control=control))
    parts = text.split("Initial Transient Solution", 1)
    if len(parts) != 2:
        raise MeasureError("the one-step run printed no initial solution")
    driven = driven_nodes(bench)
    nodes = []
    for line in parts[1].splitlines():
        if line.startswith("No. of Data Rows") or "Reference value" in line:
            break
        fields = line.split()
        if len(fields) != 2 or fields[0] in ("Node", "----") or "#" in fields[0]:
            continue
        name = fields[0].lower()
        if name not in driven:
            nodes.append(name)
    missing = [node for group in slow_nodes(bench).values() for node in group if node not in nodes]
    if missing:
        raise MeasureError(f"the circuit has no node {', '.join(missing)}")
    return nodes


def read_start(path):
    return {node: float(value) for node, value in re.findall(r"v\(([^)]+)\)=(\S+)", path.read_text())}


def write_start(path, state, notes):
    lines = [f"* {note}" for note in notes]
    lines += [f".ic v({node})={value:.6f}" for node, value in state.items()]
    path.write_text("\n".join(lines) + "\n")


def peak_run(bench, folder, name, level, nodes, start, hold, record=()):
    """Every node at the end of a held run from start, a peak of the tone. The nodes in record are
    written to NAME.txt over the run."""
    path = None
    if start:
        path = folder / f"{name}.ic"
        write_start(path, start, [f"start of {name}"])

    # a time point on the end of the hold, because find interpolates between time points, and a
    # tone of a few volts moves by tens of millivolts across one step even at its peak
    marks = " ".join(f"{time:.6g} {index % 2}" for index, time in enumerate([0.0, hold, hold + PERIOD]))
    options, step = settings(bench)
    lines = [f"VMARK search_mark 0 PWL({marks})", ".control", "set num_threads=1", "set wr_singlescale",
             "set wr_vecnames", *options, "save " + " ".join(nodes),
             f"tran {step} {hold + 2 * PERIOD:.6g} 0 {step}"]
    if record:
        lines.append(f"wrdata {name}.txt " + " ".join(record))
    lines += [f"meas tran s_{index}_0 find v({node}) at={hold:.6g}" for index, node in enumerate(nodes)]
    lines += [".endc", ".end", ""]
    text = simulate(deck(bench, folder, f"{name}.sp", level, path, control="\n".join(lines)))
    end = np.full(len(nodes), np.nan)
    for line in text.splitlines():
        match = SAMPLE_LINE.match(line)
        if match:
            end[int(match.group(1))] = float(match.group(3))
    if np.isnan(end).any():
        raise MeasureError(f"{name}.sp left a node unsampled")
    return end


def restart(bench, folder, level, nodes, state, name):
    """A start from which a held run is back at state, every node at a peak of the tone, after
    RESTART_PERIODS periods, and the largest miss of a slow node there. The trials stop within
    the tolerance, when one gains less than a tenth on the best, or after RESTART_RUNS."""
    slow = [nodes.index(node) for group in slow_nodes(bench).values() for node in group]
    target = np.array([state[node] for node in nodes])
    start = target.copy()
    best = (None, np.inf)
    for run in range(1, RESTART_RUNS + 1):
        landed = peak_run(bench, folder, f"{name}_restart_{run}", level, nodes, dict(zip(nodes, start)),
                          RESTART_PERIODS * PERIOD)
        following, worst = corrected_start(start, landed, target, slow)
        stalled = worst > 0.9 * best[1]
        if worst < best[1]:
            best = (start, worst)
        if worst <= RESTART_TOLERANCE_V or stalled:
            break
        start = following
    return dict(zip(nodes, best[0])), best[1]


def corrected_start(start, landed, target, slow):
    """The next start of the restart fit, and the largest miss of a slow node by the last one,
    which is kept when it is within the tolerance."""
    miss = np.asarray(landed, dtype=float) - np.asarray(target, dtype=float)
    worst = float(np.max(np.abs(miss[slow])))
    if worst <= RESTART_TOLERANCE_V:
        return np.asarray(start, dtype=float), worst
    return np.asarray(start, dtype=float) - miss, worst


def sampled_run(bench, folder, level, nodes, slow, state, hold, run):
    """Every node at the end of a held run, a peak of the tone, and the slow nodes' means over ten
    periods before each of five times over its last microsecond."""
    start = None
    if state:
        start, miss = restart(bench, folder, level, nodes, state, f"search_{level:g}_{run}")
        print(f"  restart within {1e3 * miss:.3f} mV", flush=True)
    times = [hold - offset for offset in OFFSETS]
    end = peak_run(bench, folder, f"search_{level:g}_{run}", level, nodes, start, hold, slow)
    write_start(folder / f"search_{level:g}_{run}_end.ic", dict(zip(nodes, end)), ["search end"])
    record = (folder / f"search_{level:g}_{run}.txt").replace(folder / f"search_{level:g}.txt")
    table = read_table(record, slow, min_rows=1000)
    means = np.array([[whole_period_mean(table["time"], table[node], 1 / PERIOD, time - MEAN_SPAN, time)
                       for time in times] for node in slow])
    return end, means


def extrapolated(means):
    """Limit of each slow node by reduced rank extrapolation of its means.

    The means are equally spaced, so near the settled state each step between them is one linear
    map, and a few slow modes make up the drift. Steps that do not shrink, or a limit more than
    STEP_BOUND last steps away, are not trusted.
    """
    means = np.asarray(means, dtype=float)
    steps = np.diff(means, axis=1)
    scale = np.max(np.abs(steps))
    if not scale > 0.0 or np.max(np.abs(steps[:, -1])) >= np.max(np.abs(steps[:, 0])):
        return means[:, -1], False
    steps = steps / scale
    count = steps.shape[1]
    system = np.zeros((count + 1, count + 1))
    system[:count, :count] = steps.T @ steps
    system[:count, count] = 1.0
    system[count, :count] = 1.0
    target = np.zeros(count + 1)
    target[count] = 1.0
    weights = np.linalg.lstsq(system, target, rcond=1e-12)[0][:count]
    limit = means[:, :count] @ weights
    last_step = np.max(np.abs(steps[:, -1])) * scale
    if not np.all(np.isfinite(weights)) or np.max(np.abs(limit - means[:, -1])) > STEP_BOUND * last_step:
        return means[:, -1], False
    return limit, True


def settle(bench, corner, folder, level, seed):
    nodes = state_nodes(bench, folder, level)
    slow = [node for group in slow_nodes(bench).values() for node in group]
    guide = [nodes.index(node) for node in slow]
    state = {node: value for node, value in seed.items() if node in nodes} if seed else None
    hold = SEARCH_HOLD if state else SEARCH_LONG_HOLD
    previous = None
    for run in range(1, MAX_RUNS + 1):
        end, means = sampled_run(bench, folder, level, nodes, slow, state, hold, run)
        change = means[:, -1] - means[:, -3]
        worst = int(np.argmax(np.abs(change)))
        largest = float(abs(change[worst]))
        print(f"{bench} {corner} {level:g} dBm, run {run} of {hold * 1e9:.0f} ns: largest change over 500 ns "
              f"{1e3 * change[worst]:+.3f} mV on {slow[worst]}", flush=True)
        if largest <= TOLERANCE_V:
            notes = [f"settled start of benches/{bench}.sp at {corner} and {level:g} dBm: every node at a peak of the tone",
                     "generated by tools/settle_bias.py; after a change to the circuit or the bench, rerun",
                     f"  python3 tools/settle_bias.py {bench} --corner {corner} --level {level:g}",
                     f"found in {run} runs, the last of {hold * 1e9:.0f} ns, whose slow nodes moved by at most "
                     f"{1e3 * largest:.3f} mV over its last 500 ns ({slow[worst]})"]
            write_start(folder / start_path(bench, corner, level).name, dict(zip(nodes, end)), notes)
            return True
        limit, carried = extrapolated(means)
        stalled = previous is not None and largest > 0.7 * previous
        state = dict(zip(nodes, end))
        if largest < EXTRAPOLATE_BELOW_V and carried and not stalled:
            # the slow nodes move by their extrapolated change, the rest follow within nanoseconds
            for index, node in zip(guide, slow):
                state[node] = end[index] + limit[slow.index(node)] - means[slow.index(node), -1]
            hold = SEARCH_HOLD
            print("  next start at the extrapolated limit", flush=True)
        else:
            hold = SEARCH_LONG_HOLD
            print("  next start at the end of this run, held longer", flush=True)
        previous = largest
    print(f"{bench} {corner} {level:g} dBm still drifts after {MAX_RUNS} runs", flush=True)
    return False


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=sorted(LEVELS))
    parser.add_argument("--settle", type=float, action="append", metavar="DBM",
                        help="search for the settled start at this level instead of running the bench")
    parser.add_argument("--seed", help="start file of the search, in place of the stored one")
    arguments = parser.parse_args()

    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    corner = os.environ["SIGNOFF_CORNER"]
    (folder / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")

    if arguments.settle:
        failed = []
        for level in arguments.settle:
            stored = Path(arguments.seed) if arguments.seed else start_path(arguments.bench, corner, level)
            seed = read_start(stored) if stored.is_file() else None
            if not settle(arguments.bench, corner, folder, level, seed):
                failed.append(level)
        if failed:
            sys.exit(f"held_run: no settled start at {', '.join(f'{level:g}' for level in failed)} dBm")
        print(f"settled_levels = {len(arguments.settle)}")
        return

    levels = LEVELS[arguments.bench]
    _, misses = held_runs(arguments.bench, corner, folder, levels)
    for level, miss in misses.items():
        print(f"restart_miss_{level:g}dbm_mv = {1e3 * miss:.4f}")
    print(f"restart_miss_mv = {1e3 * max(misses.values()):.4f}")
    for name, value in figures(arguments.bench, folder, levels):
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"held_run: {error}")
