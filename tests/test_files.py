from pathlib import Path

import numpy as np
import pytest

from trsw_measures import MeasureError, read_table, read_touchstone

CASES = Path(__file__).parent / "cases"


def test_table_columns_and_values():
    table = read_table(str(CASES / "step.txt"), ["v(node)"])
    assert sorted(table) == ["time", "v(node)"]
    assert len(table["time"]) == 6
    assert table["time"][3] == pytest.approx(40e-9)
    assert table["v(node)"][3] == pytest.approx(1.89956961)
    assert table["v(node)"][1] == 0.0


def test_table_columns_kept_apart():
    table = read_table(str(CASES / "step.txt"), ["v(start)", "v(node)"])
    assert table["v(start)"][2] == pytest.approx(3.3)
    assert table["v(node)"][2] == pytest.approx(0.820124933)


def test_table_missing_column():
    with pytest.raises(MeasureError, match="v\\(other\\)"):
        read_table(str(CASES / "step.txt"), ["v(other)"])


def test_table_missing_file():
    with pytest.raises(MeasureError, match="no such file"):
        read_table(str(CASES / "absent.txt"), ["v(node)"])


@pytest.mark.parametrize("name", ["step_truncated.txt", "step_garbled.txt", "step_backwards.txt"])
def test_table_damaged(name):
    with pytest.raises(MeasureError):
        read_table(str(CASES / name), ["v(node)"])


def test_table_too_few_rows():
    assert len(read_table(str(CASES / "step.txt"), ["v(node)"], min_rows=6)["time"]) == 6
    with pytest.raises(MeasureError, match="rows"):
        read_table(str(CASES / "step.txt"), ["v(node)"], min_rows=7)


def test_touchstone():
    network = read_touchstone(str(CASES / "two_port.s2p"), 5)
    assert network.s.shape == (5, 2, 2)
    assert np.abs(network.s[2, 1, 0]) == pytest.approx(0.870964)
    assert np.abs(network.s[2, 0, 1]) == pytest.approx(0.1)


def test_touchstone_missing():
    with pytest.raises(MeasureError, match="no such file"):
        read_touchstone(str(CASES / "absent.s2p"), 5)


@pytest.mark.parametrize("name", ["two_port_truncated.s2p", "two_port_garbled.s2p", "two_port_short.s2p"])
def test_touchstone_damaged(name):
    with pytest.raises(MeasureError):
        read_touchstone(str(CASES / name), 5)


def test_touchstone_point_count():
    with pytest.raises(MeasureError, match="4 frequency points, 5 expected"):
        read_touchstone(str(CASES / "two_port_short.s2p"), 5)
