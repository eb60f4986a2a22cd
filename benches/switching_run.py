import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from trsw_measures import MeasureError, crossing, read_switching, settled_bit, settled_code
from trsw_measures.switching import CODE_BITS, calibration_cycles

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"

# the same settings that signoff gives its own decks
SPICEINIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa"]

# ngspice goes on after some errors, so its log is read too
FAILURES = re.compile(r"^\s*(error|.*timestep too small|.*singular matrix|.*simulation\(s\) aborted)",
                      re.IGNORECASE | re.MULTILINE)

RETRIGGER_SHARE = 0.8


def deck(template, folder, name, params=None, output=None):
    """Write a deck from a bench template, with the corner's header and netlist, set parameters
    and, if given, its one table renamed."""
    title, body = (BENCHES / template).read_text().split("\n", 1)
    body = body.replace("$ROOT", str(ROOT))
    if output:
        body, count = re.subn(r"^wrdata \S+", f"wrdata {output}", body, flags=re.MULTILINE)
        if count != 1:
            raise MeasureError(f"{template} has no single wrdata line")
    for parameter, value in (params or {}).items():
        body, count = re.subn(rf"^\.param {parameter}=.*$", f".param {parameter}={value}", body, flags=re.MULTILINE)
        if count != 1:
            raise MeasureError(f"{template} has no single .param {parameter}")
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    path = folder / name
    path.write_text(f"{title}\n.include {header}\n.include {netlist}\n{body}")
    return path


def simulate(path):
    """Run one deck in batch mode in its folder, and fail on any error that ngspice reports."""
    log = path.with_suffix(".log")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=path.parent, stdout=handle,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    text = log.read_text(errors="replace")
    problem = FAILURES.search(text)
    if result.returncode != 0 or problem:
        reason = problem.group(0).strip() if problem else f"exit status {result.returncode}"
        raise MeasureError(f"{path.name}: {reason} (see {log})")
    return text


def calibrated_pulse(folder):
    """The settled code of the whole-switch run and the width of its pulse at the first control edge."""
    table = read_switching(folder / "switching.txt")
    time = table["time"]
    level = float(table["level18"][-1]) / 2
    done, _ = calibration_cycles(time, table["rst_n"], table["cal_done"], level, 100e-9)
    code = settled_code(time, [table[name] for name in CODE_BITS], level, done + 10e-9)
    if settled_bit(time, table["cal_err"], level, done + 10e-9):
        raise MeasureError("the calibration ended with CAL_ERR")
    edge = crossing(time, table["ctrl"], level, "rise", done)
    rise = crossing(time, table["xdut.pulse"], level, "rise", edge - 5e-9)
    return code, crossing(time, table["xdut.pulse"], level, "fall", rise) - rise


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    (folder / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")

    # whole switch with the logic, beside the settled and held-bypass core
    with ThreadPoolExecutor(max_workers=2) as pool:
        first = [pool.submit(simulate, deck("switching.sp", folder, "switching_run.sp")),
                 pool.submit(simulate, deck("switching_reference.sp", folder, "reference_run.sp"))]
        for run in first:
            run.result()

    # the core and the one-shot at the settled code: receive on from a settled transmit state, and
    # a second control edge late in the calibrated pulse into each throw
    code, width = calibrated_pulse(folder)
    second = RETRIGGER_SHARE * width
    runs = {
        "receive": {"initial": 1, "second": "1", "rf_tx": 0, "stop": "460n"},
        "retrigger_rx": {"initial": 0, "second": f"{second:.4e}", "rf_tx": 0, "stop": f"{second + 300e-9:.4e}"},
        "retrigger_tx": {"initial": 1, "second": f"{second:.4e}", "rf_tx": 1, "stop": f"{second + 300e-9:.4e}"},
    }
    with ThreadPoolExecutor(max_workers=len(runs)) as pool:
        edges = [pool.submit(simulate, deck("switching_edges.sp", folder, f"{name}_run.sp", {"code": code, **params},
                                            f"{name}.txt"))
                 for name, params in runs.items()]
        for run in edges:
            run.result()

    post = subprocess.run([sys.executable, str(BENCHES / "switching_post.py")], cwd=ROOT,
                          env=dict(os.environ, SIGNOFF_DIR=str(folder)))
    sys.exit(post.returncode)


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError) as error:
        sys.exit(f"switching_run: {error}")
