"""Measurement library of the tsense temperature sensor benches.

Reads ngspice wrdata files and turns swept or transient data into figures:
line fits, zero crossings, linearity, settling time, loop gain and phase
margin, liveness rules, and the `name = value` lines the benches print.
Every function raises MeasureError (a ValueError) instead of returning a
default when its input is missing or garbled or the result cannot be
decided.
"""

from .errors import MeasureError, RuleViolation
from .fit import line_fit, linearity, zero_crossing
from .live import (
    Check,
    inside_window,
    is_inside_window,
    is_ptat_live,
    is_startup_released,
    is_tap_live,
    ptat_live,
    startup_released,
    tap_live,
    thermal_voltage,
    window_margins,
)
from .loop import phase_margin, tian_loop_gain
from .ripple import magnitude_at, peak_magnitude, tone_amplitude
from .report import figure, figures, format_value, worst, worst_abs
from .sensor import Liveness, Run, check_live, crossings, live_in, ota_window, run_from_environment, run_post
from .settle import settling_time
from .spicedata import WrData, read_table, read_wrdata

__all__ = [
    "Liveness",
    "Run",
    "check_live",
    "crossings",
    "live_in",
    "ota_window",
    "run_from_environment",
    "run_post",
    "Check",
    "MeasureError",
    "RuleViolation",
    "WrData",
    "figure",
    "figures",
    "format_value",
    "inside_window",
    "is_inside_window",
    "is_ptat_live",
    "is_startup_released",
    "is_tap_live",
    "line_fit",
    "magnitude_at",
    "linearity",
    "peak_magnitude",
    "phase_margin",
    "ptat_live",
    "read_table",
    "read_wrdata",
    "settling_time",
    "startup_released",
    "tap_live",
    "thermal_voltage",
    "tian_loop_gain",
    "tone_amplitude",
    "window_margins",
    "worst",
    "worst_abs",
    "zero_crossing",
]
