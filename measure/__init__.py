"""Waveform measurements on ngspice raw files."""

from .errors import MeasureError, RawFileError
from .raw import Plot, read_raw, load_plot
from .frequency import bandwidth, gain_at
from .spectrum import thd_dbc
from .edges import slew_rate, settling_time
from .events import Excursion, event_settling, excursion, overshoot, step_overshoot, worst_event

__all__ = [
    "MeasureError",
    "RawFileError",
    "Plot",
    "read_raw",
    "load_plot",
    "bandwidth",
    "gain_at",
    "thd_dbc",
    "slew_rate",
    "settling_time",
    "Excursion",
    "event_settling",
    "excursion",
    "overshoot",
    "step_overshoot",
    "worst_event",
]
