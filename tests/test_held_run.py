import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import held_run  # noqa: E402
from held_run import corrected_start, extrapolated, read_start, write_start  # noqa: E402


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


def test_restart_correction_moves_the_start_by_the_miss():
    start = np.array([1.0, 2.0, 0.5])
    target = np.array([1.0, 2.0, 0.5])
    landed = np.array([1.004, 1.999, 0.7])
    corrected, worst = corrected_start(start, landed, target, [0, 1])
    assert worst == pytest.approx(0.004)
    assert list(corrected) == pytest.approx([0.996, 2.001, 0.3])


def test_restart_correction_keeps_a_start_within_tolerance():
    start = np.array([1.0, 2.0])
    corrected, worst = corrected_start(start, [1.00005, 2.3], [1.0, 2.0], [0])
    assert worst == pytest.approx(5e-5)
    assert list(corrected) == [1.0, 2.0]


def test_restart_fit_cancels_a_kick_and_stops_on_a_fixed_miss(monkeypatch):
    nodes = ["gsc_tx", "xtx.bs1", "ant"]
    state = {"gsc_tx": 3.27, "xtx.bs1": 2.54, "ant": 3.1}
    trials = []

    def landing(bench, folder, name, level, nodes, start, hold, record=()):
        trials.append(name)
        # the well is kicked by 6 mV, the gate is driven to 0.3 mV below its state whatever its start
        return np.array([3.2697, start["xtx.bs1"] - 0.006, 3.1])

    monkeypatch.setattr(held_run, "peak_run", landing)
    monkeypatch.setattr(held_run, "slow_nodes", lambda bench: {"gate": ["gsc_tx"], "pwell": ["xtx.bs1"]})
    start, miss = held_run.restart("stack", None, 20, nodes, state, "stack_20")
    assert miss == pytest.approx(3e-4)
    assert start["xtx.bs1"] == pytest.approx(2.546)
    assert trials == ["stack_20_restart_1", "stack_20_restart_2", "stack_20_restart_3"]
