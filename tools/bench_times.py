import sys
import tomllib
from pathlib import Path

STARTS = ("run.sp", "command.log.cmd", "header.spice")
ENDS = ("run.log", "command.log", "post.log")


def bench_minutes(config):
    """Each bench's time-out in minutes, from the configuration."""
    with open(config, "rb") as handle:
        data = tomllib.load(handle)
    return data.get("name", Path(config).stem), {bench["name"]: bench["minutes"] for bench in data.get("bench", [])}


def run_seconds(run):
    """Wall clock from the deck or command being written to the last log closing."""
    starts = [run / name for name in STARTS if (run / name).exists()]
    ends = [run / name for name in ENDS if (run / name).exists()]
    if not starts or not ends:
        return None
    return max(path.stat().st_mtime for path in ends) - min(path.stat().st_mtime for path in starts)


def main():
    if len(sys.argv) < 2:
        sys.exit("usage: bench_times.py CONFIG.toml [CONFIG.toml ...]")
    found = 0
    print("bench run times (deck or command written to last log closed, wall clock), against half the time-out")
    for config in sys.argv[1:]:
        name, minutes = bench_minutes(config)
        spec = Path("build/signoff") / name / "spec"
        for bench, limit in minutes.items():
            for run in sorted(path for path in (spec / bench).glob("*") if path.is_dir()):
                seconds = run_seconds(run)
                if seconds is None:
                    continue
                found += 1
                flag = "  over half the time-out" if seconds > 30.0 * limit else ""
                print(f"  {name:<14} {bench:<14} {run.name:<26} {seconds:7.1f} s  of {30 * limit:5.0f} s{flag}")
    if not found:
        sys.exit("no bench runs found")


if __name__ == "__main__":
    main()
