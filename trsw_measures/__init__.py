from .errors import MeasureError
from .files import read_table, read_touchstone
from .rf import input_p1db, loss_db
from .spectra import envelope, harmonic_dbc, tone_amplitude
from .waveforms import crossing, high_time, settling_time, turn_on_time, worst

__all__ = [
    "MeasureError",
    "read_table",
    "read_touchstone",
    "loss_db",
    "input_p1db",
    "tone_amplitude",
    "harmonic_dbc",
    "envelope",
    "crossing",
    "high_time",
    "settling_time",
    "turn_on_time",
    "worst",
]
