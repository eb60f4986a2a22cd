import math
from pathlib import Path

import numpy as np
import pytest

from trsw_measures import MeasureError, input_p1db, loss_db, read_touchstone

CASES = Path(__file__).parent / "cases"


@pytest.fixture
def network():
    return read_touchstone(str(CASES / "two_port.s2p"), 5)


def test_loss_at_a_point(network):
    assert loss_db(network, 2e9, 2, 1) == pytest.approx(1.2, abs=1e-4)


def test_loss_direction(network):
    assert loss_db(network, 2e9, 1, 2) == pytest.approx(20.0, abs=1e-6)


def test_loss_interpolated(network):
    magnitude = (0.9 + 0.870964) / 2.0
    assert loss_db(network, 1.75e9, 2, 1) == pytest.approx(-20.0 * math.log10(magnitude), abs=1e-6)


@pytest.mark.parametrize("frequency", [0.5e9, 3.5e9])
def test_loss_outside_band(network, frequency):
    with pytest.raises(MeasureError, match="outside"):
        loss_db(network, frequency, 2, 1)


def test_loss_bad_port(network):
    with pytest.raises(MeasureError, match="port"):
        loss_db(network, 2e9, 3, 1)


def compressing_sweep(pin):
    # 10 dB of gain, falling by 0.25 dB for every dB above 15 dBm
    gain = 10.0 - np.maximum(0.0, pin - 15.0) * 0.25
    return pin + gain


def test_p1db():
    pin = np.arange(0.0, 25.0, 0.7)
    assert input_p1db(pin, compressing_sweep(pin)) == pytest.approx(19.0, abs=1e-9)


def test_p1db_from_first_point():
    pin = np.arange(-10.0, 25.0, 0.5)
    pout = compressing_sweep(pin) - 3.0
    assert input_p1db(pin, pout) == pytest.approx(19.0, abs=1e-9)


def test_p1db_expansion_is_not_compression():
    pin = np.arange(0.0, 25.0, 1.0)
    expanding = pin + 10.0 + np.maximum(0.0, pin - 15.0) * 0.25
    with pytest.raises(MeasureError, match="never"):
        input_p1db(pin, expanding)


def test_p1db_short_or_unequal():
    with pytest.raises(MeasureError):
        input_p1db([0.0], [10.0])
    with pytest.raises(MeasureError):
        input_p1db([0.0, 1.0, 2.0], [10.0, 11.0])
