import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

from held_run import extrapolated, read_start, write_start  # noqa: E402


def windows(final, modes, count=5):
    """Means at equally spaced times of a node that settles to final through decaying modes."""
    return [final + sum(amplitude * ratio ** index for amplitude, ratio in modes) for index in range(count)]


def test_extrapolation_of_two_slow_modes():
    means = [windows(0.3, [(-0.02, 0.8), (0.004, 0.3)]), windows(3.3, [(0.005, 0.8)]),
             windows(-0.1, [(0.01, 0.3), (0.003, 0.8)]), windows(1.0, [])]
    limit, carried = extrapolated(means)
    assert carried
    assert list(limit) == pytest.approx([0.3, 3.3, -0.1, 1.0], abs=1e-9)


def test_no_extrapolation_without_movement():
    limit, carried = extrapolated([[0.2] * 5, [1.5] * 5])
    assert not carried
    assert list(limit) == [0.2, 1.5]


def test_no_extrapolation_of_a_growing_mode():
    means = [windows(0.3, [(0.001, 1.6)]), windows(1.0, [(-0.002, 1.6)])]
    limit, carried = extrapolated(means)
    assert not carried
    assert list(limit) == pytest.approx([row[-1] for row in means])


def test_start_round_trip(tmp_path):
    state = {"gsc_rx": 0.0512341, "xrx.bs1": -1.25, "xcore.xthtx.dnws": 5.5}
    path = tmp_path / "start.ic"
    write_start(path, state, ["a note"])
    assert path.read_text().startswith("* a note\n.ic v(gsc_rx)=0.051234\n")
    assert read_start(path) == pytest.approx({name: round(value, 6) for name, value in state.items()})
