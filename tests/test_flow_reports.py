import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from trsw_measures import MeasureError
from trsw_measures.flow_reports import derate_pct, flow_figures, read_checks, read_timing

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).resolve().parent.parent


def report_folder(folder, checks="flow_checks.rpt", slow="flow_slow.rpt", fast="flow_fast.rpt"):
    """A folder laid out as the flow script leaves its reports."""
    for name, case in (("checks.rpt", checks), ("slow.rpt", slow), ("fast.rpt", fast)):
        if case is not None:
            shutil.copy(CASES / case, folder / name)
    return folder


def arrivals(late, early):
    """A corner's arrivals derated by late and early percentages."""
    return {"late": (2.0, 2.0 * (1 + late / 100)), "early": (3.0, 3.0 * (1 - early / 100))}


def test_known_figures(tmp_path):
    figures = flow_figures(report_folder(tmp_path))
    assert figures == {
        "violations": 0,
        "setup_slack_slow_ns": 9.3904,
        "hold_slack_slow_ns": 0.1993,
        "setup_slack_fast_ns": 9.6123,
        "hold_slack_fast_ns": 0.0804,
        "derate_pct": 5.0,
    }


def test_violations_add_up(tmp_path):
    assert read_checks(CASES / "flow_checks_violations.rpt") == {"antenna": 2, "routing": 3}
    assert flow_figures(report_folder(tmp_path, checks="flow_checks_violations.rpt"))["violations"] == 5


def test_negative_slack_keeps_its_sign(tmp_path):
    report = read_timing(CASES / "flow_fast_negative.rpt", "fast")
    assert report["setup"] == -1.25
    assert report["hold"] == -0.0421
    figures = flow_figures(report_folder(tmp_path, fast="flow_fast_negative.rpt"))
    assert figures["hold_slack_fast_ns"] == -0.0421
    assert figures["hold_slack_slow_ns"] == 0.1993


def test_derate_known_answer():
    assert derate_pct([arrivals(5, 5)]) == 5.0
    assert derate_pct([arrivals(10, 10)]) == 10.0
    assert derate_pct([arrivals(2.5, 2.5)]) == 2.5


@pytest.mark.parametrize("late, early", [(5, 3), (3, 5)])
def test_derate_smallest_of_late_and_early(late, early):
    assert derate_pct([arrivals(late, early)]) == 3.0


def test_derate_smallest_corner_in_either_order():
    reports = [arrivals(5, 5), arrivals(4, 6)]
    assert derate_pct(reports) == 4.0
    assert derate_pct(reports[::-1]) == 4.0


def test_derate_that_speeds_the_late_path_is_negative():
    assert derate_pct([arrivals(-5, 5)]) == -5.0


@pytest.mark.parametrize("missing", ["checks", "slow", "fast"])
def test_missing_report_fails(tmp_path, missing):
    with pytest.raises(MeasureError, match="no report"):
        flow_figures(report_folder(tmp_path, **{missing: None}))


@pytest.mark.parametrize("slow, fast", [("flow_slow_garbled.rpt", "flow_fast.rpt"),
                                        ("flow_slow.rpt", "flow_fast_truncated.rpt")])
def test_damaged_timing_report_fails(tmp_path, slow, fast):
    with pytest.raises(MeasureError):
        flow_figures(report_folder(tmp_path, slow=slow, fast=fast))


def test_garbled_checks_fail(tmp_path):
    with pytest.raises(MeasureError, match="unread line"):
        flow_figures(report_folder(tmp_path, checks="flow_checks_garbled.rpt"))


def test_repeated_line_fails(tmp_path):
    text = (CASES / "flow_slow.rpt").read_text()
    (tmp_path / "slow.rpt").write_text(text + "worst slack min 0.5000\n")
    with pytest.raises(MeasureError, match="twice"):
        read_timing(tmp_path / "slow.rpt", "slow")


def test_corner_swapped_fails(tmp_path):
    with pytest.raises(MeasureError, match="not a slow library"):
        flow_figures(report_folder(tmp_path, slow="flow_fast.rpt", fast="flow_slow.rpt"))


def test_script_prints_figures_and_fails_on_a_missing_report(tmp_path):
    command = [sys.executable, "-m", "trsw_measures.flow_reports", str(report_folder(tmp_path))]
    done = subprocess.run(command, capture_output=True, text=True, cwd=ROOT)
    assert done.returncode == 0
    assert "hold_slack_fast_ns = 0.0804" in done.stdout.splitlines()
    assert "violations = 0" in done.stdout.splitlines()

    (tmp_path / "slow.rpt").unlink()
    done = subprocess.run(command, capture_output=True, text=True, cwd=ROOT)
    assert done.returncode == 1
    assert done.stdout == ""
