"""Find the settled bias of a held bench level and store it beside the bench as its start.

    python3 tools/settle_bias.py compression --corner ff_1v98_85 [--level 20] [--seed FILE]

Each level is held from its stored start (or the operating point) and restarted from the end of
the run, or from an extrapolated limit, until no slow node moves by more than 1 mV over 500 ns.
The state is every node at a peak of the tone, in benches/settled/BENCH_CORNER_LEVELdbm.ic.
"""

import argparse
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

from held_run import LEVELS, start_path  # noqa: E402

CONFIGS = [ROOT / "signoff" / "trswitch.toml", ROOT / "tools" / "crossings.toml"]
LIMITS = ROOT / "signoff" / "trswitch.limits.toml"


def value(item):
    if isinstance(item, list):
        return "[" + ", ".join(value(entry) for entry in item) + "]"
    if isinstance(item, dict):
        return "{" + ", ".join(f"{key} = {value(entry)}" for key, entry in item.items()) + "}"
    if isinstance(item, str):
        return '"' + item.replace("\\", "\\\\").replace('"', '\\"') + '"'
    return str(item).lower() if isinstance(item, bool) else str(item)


def corners():
    """Every corner of the locked rows and of the crossings, by name."""
    found = {}
    for path in [LIMITS, *CONFIGS[1:]]:
        with open(path, "rb") as handle:
            found.update({corner["name"]: corner for corner in tomllib.load(handle).get("corner", [])})
    return found


def search_config(bench, corner, levels, seed):
    """The cells and settings of the sign-off configuration, the corner if it is a crossing, and
    the search as its one bench."""
    with open(CONFIGS[0], "rb") as handle:
        base = tomllib.load(handle)
    name = f"settle-{bench}-{corner}-" + "-".join(f"{level:g}" for level in levels)
    lines = [f'include = "{LIMITS.relative_to(ROOT)}"', f'name = "{name}"']
    for table in ("library", "spice"):
        lines += ["", f"[{table}]"] + [f"{key} = {value(entry)}" for key, entry in base.get(table, {}).items()]
    for cell in base.get("cell", []):
        lines += ["", "[[cell]]"] + [f"{key} = {value(entry)}" for key, entry in cell.items()]
    with open(LIMITS, "rb") as handle:
        locked = {entry["name"] for entry in tomllib.load(handle).get("corner", [])}
    if corner not in locked:
        lines += ["", "[[corner]]"] + [f"{key} = {value(entry)}" for key, entry in corners()[corner].items()]
    cells = next(entry["cell"] for entry in base["bench"] if entry["name"] == bench)
    command = f"python3 benches/held_run.py {bench} " + " ".join(f"--settle {level:g}" for level in levels)
    if seed:
        command += f" --seed {Path(seed).resolve()}"
    lines += ["", "[[bench]]", 'name = "settle"', f"command = {value(command)}", f"cell = {value(cells)}",
              "minutes = 240", ""]
    folder = ROOT / "build" / "settle"
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.toml"
    path.write_text("\n".join(lines))
    return name, path


def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("bench", choices=sorted(LEVELS))
    parser.add_argument("--corner", required=True)
    parser.add_argument("--level", type=float, action="append", help="dBm; every held level of the bench if left out")
    parser.add_argument("--seed", help="a start file to begin the search from, in place of the stored one")
    arguments = parser.parse_args()
    if arguments.corner not in corners():
        sys.exit(f"settle_bias: no corner {arguments.corner}")

    levels = arguments.level or LEVELS[arguments.bench]
    name, config = search_config(arguments.bench, arguments.corner, levels, arguments.seed)
    command = ["signoff", "sim", str(config.relative_to(ROOT)), "settle", "--corner", arguments.corner, "--samples", "0"]
    result = subprocess.run(command, cwd=ROOT)
    folder = ROOT / "build" / "signoff" / f"{name}.sim.settle" / "spec" / "settle" / arguments.corner
    found = [level for level in levels if (folder / start_path(arguments.bench, arguments.corner, level).name).is_file()]
    for level in found:
        target = start_path(arguments.bench, arguments.corner, level)
        target.parent.mkdir(exist_ok=True)
        shutil.copyfile(folder / target.name, target)
        print(f"settle_bias: wrote {target.relative_to(ROOT)}")
    if result.returncode != 0 or len(found) != len(levels):
        sys.exit(f"settle_bias: the search failed; see {folder.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
