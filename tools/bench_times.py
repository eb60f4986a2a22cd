import sys
from pathlib import Path


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: bench_times.py BUILD_SPEC_FOLDER")
    root = Path(sys.argv[1])
    runs = sorted(path.parent for path in root.glob("*/*/run.log"))
    if not runs:
        sys.exit(f"no bench runs under {root}")

    print("bench run times (deck written to log closed, wall clock)")
    for run in runs:
        deck = run / "run.sp"
        start = deck.stat().st_mtime if deck.exists() else min(p.stat().st_mtime for p in run.iterdir())
        seconds = (run / "run.log").stat().st_mtime - start
        print(f"  {run.parent.name:<14} {run.name:<22} {seconds:7.1f} s")


if __name__ == "__main__":
    main()
