"""The output against VALID: the settled value at the end of a record, and the largest error
while VALID is high."""

import numpy as np

from ._checks import broadcast, real_scalar, real_vector, same_length, strictly_increasing
from .errors import MeasureError, RuleViolation


def _record(where, t, y):
    t = real_vector(where, "t", t, 2)
    y = real_vector(where, "y", y, 2)
    same_length(where, t=t, y=y)
    strictly_increasing(where, "t", t)
    return t, y


def settled_value(t, y, span, tolerance):
    """Mean of y over the last span seconds of the record. Raises RuleViolation when y moves by
    more than tolerance (peak to peak) in that span, since the record then ends unsettled."""
    where = "settled_value"
    t, y = _record(where, t, y)
    span = real_scalar(where, "span", span)
    tolerance = real_scalar(where, "tolerance", tolerance)
    if span <= 0 or tolerance <= 0:
        raise MeasureError(f"{where}: span and tolerance must be > 0, got {span:.6g} and {tolerance:.6g}")
    if t[-1] - t[0] < span:
        raise MeasureError(f"{where}: the record lasts {t[-1] - t[0]:.6g} s, shorter than the span {span:.6g} s")
    inside = t >= t[-1] - span
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"{where}: fewer than two samples in the last {span:.6g} s")
    window = y[inside]
    swing = float(window.max() - window.min())
    if swing > tolerance:
        raise RuleViolation(f"{where}: y moves by {swing:.6g} over the last {span:.6g} s, more than {tolerance:.6g}; "
                            "the record ends unsettled")
    return float(np.trapezoid(window, t[inside]) / (t[inside][-1] - t[inside][0]))


def error_while_high(t, y, final, flag, level):
    """Largest abs(y - final) over the samples where flag is above level (a number or a vector of
    the record's length, such as half the supply), and the time of that sample. Raises
    RuleViolation when flag is never above level, because the error is then undefined."""
    where = "error_while_high"
    t, y = _record(where, t, y)
    flag = real_vector(where, "flag", flag, 2)
    same_length(where, t=t, flag=flag)
    final = real_scalar(where, "final", final)
    level = real_vector(where, "level", np.atleast_1d(level), 1)
    if level.size not in (1, t.size):
        raise MeasureError(f"{where}: level has {level.size} points, the record {t.size}")
    flag, level = broadcast(where, flag=flag, level=level)
    high = flag > level
    if not np.any(high):
        raise RuleViolation(f"{where}: the flag is never high, so there is no error to judge")
    error = np.where(high, np.abs(y - final), -1.0)
    index = int(np.argmax(error))
    return float(error[index]), float(t[index])
