import re
import sys
from pathlib import Path

from .errors import MeasureError

CORNERS = {"slow": ("ss_", "max"), "fast": ("ff_", "min")}

NUMBER = r"([-+]?\d+(?:\.\d+)?)"
COUNT = r"(\d+)"

CHECK_LINES = {
    "antenna": rf"antenna violations {COUNT}",
    "routing": rf"routing violations {COUNT}",
}

TIMING_LINES = {
    "liberty": r"liberty (\S+)",
    "rc_rules": r"rc rules (\S+)",
    "setup": rf"worst slack max {NUMBER}",
    "hold": rf"worst slack min {NUMBER}",
    "late": rf"late arrival {NUMBER} derated {NUMBER}",
    "early": rf"early arrival {NUMBER} derated {NUMBER}",
}


def _read_lines(path, patterns):
    """Each pattern's groups from the one line it matches in full."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no report")
    found = {}
    for line in path.read_text().splitlines():
        line = line.strip()
        if not line:
            continue
        for key, pattern in patterns.items():
            match = re.fullmatch(pattern, line)
            if match:
                if key in found:
                    raise MeasureError(f"{path}: '{line}' appears twice")
                found[key] = match.groups()
                break
        else:
            raise MeasureError(f"{path}: unread line '{line}'")
    missing = [key for key in patterns if key not in found]
    if missing:
        raise MeasureError(f"{path}: no {', '.join(missing)} line")
    return found


def read_checks(path):
    """Antenna and routing violations of the routed design."""
    found = _read_lines(path, CHECK_LINES)
    return {key: int(groups[0]) for key, groups in found.items()}


def read_timing(path, corner):
    """Worst setup and hold slack in ns, and the arrivals that the derate is read from."""
    if corner not in CORNERS:
        raise MeasureError(f"no corner called {corner}")
    found = _read_lines(path, TIMING_LINES)
    process, rc = CORNERS[corner]
    if process not in found["liberty"][0]:
        raise MeasureError(f"{path}: {found['liberty'][0]} is not a {corner} library")
    if f".{rc}." not in found["rc_rules"][0]:
        raise MeasureError(f"{path}: {found['rc_rules'][0]} are not the {rc} RC rules")

    report = {"setup": float(found["setup"][0]), "hold": float(found["hold"][0])}
    for kind in ("late", "early"):
        plain, derated = (float(text) for text in found[kind])
        if plain <= 0 or derated <= 0:
            raise MeasureError(f"{path}: {kind} arrival {plain} ns, derated {derated} ns")
        report[kind] = (plain, derated)
    return report


def derate_pct(reports):
    """The smallest derate, in percent, that any corner applied late or early."""
    if not reports:
        raise MeasureError("no timing report")
    derates = []
    for report in reports:
        plain, derated = report["late"]
        derates.append(100 * (derated / plain - 1))
        plain, derated = report["early"]
        derates.append(100 * (1 - derated / plain))
    return round(min(derates), 3)


def flow_figures(folder):
    """The flow bench's figures from the reports in one folder."""
    folder = Path(folder)
    checks = read_checks(folder / "checks.rpt")
    timing = {corner: read_timing(folder / f"{corner}.rpt", corner) for corner in CORNERS}
    figures = {"violations": checks["antenna"] + checks["routing"]}
    for corner, report in timing.items():
        figures[f"setup_slack_{corner}_ns"] = report["setup"]
        figures[f"hold_slack_{corner}_ns"] = report["hold"]
    figures["derate_pct"] = derate_pct(list(timing.values()))
    return figures


def main(arguments):
    if len(arguments) != 1:
        print("usage: python3 -m trsw_measures.flow_reports FOLDER", file=sys.stderr)
        return 2
    try:
        figures = flow_figures(arguments[0])
    except MeasureError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
