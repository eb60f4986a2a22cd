from .calibration import (CALIBRATION_COLUMNS, calibration_figures, calibration_margins, calibration_trials,
                          clock_edges, code_at, read_calibration)
from .compression import (BYPASSES, COMPRESSION_COLUMNS, STACK_NODES, available_dbm, compression_figures, dbm,
                          delivered_dbm, device_stress, junction_current, junction_forward, level_powers,
                          nearest_level, read_compression, stack_terminals)
from .errors import MeasureError
from .files import read_table, read_touchstone
from .rf import input_p1db, loss_db
from .spectra import envelope, harmonic_dbc, tone_amplitude
from .switching import (CODE_BITS, SWITCHING_COLUMNS, calibration_cycles, edge_turn_on, read_switching,
                        settled_bit, settled_code, switching_figures, value_at)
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
    "value_at",
    "settled_bit",
    "settled_code",
    "calibration_cycles",
    "edge_turn_on",
    "read_switching",
    "switching_figures",
    "CODE_BITS",
    "SWITCHING_COLUMNS",
    "dbm",
    "available_dbm",
    "delivered_dbm",
    "level_powers",
    "nearest_level",
    "stack_terminals",
    "junction_forward",
    "device_stress",
    "junction_current",
    "read_compression",
    "compression_figures",
    "BYPASSES",
    "STACK_NODES",
    "COMPRESSION_COLUMNS",
    "code_at",
    "clock_edges",
    "calibration_trials",
    "calibration_margins",
    "read_calibration",
    "calibration_figures",
    "CALIBRATION_COLUMNS",
]
