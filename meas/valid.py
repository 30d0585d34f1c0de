"""The output against VALID: the settled value at the end of a record, and the largest error
while VALID is high."""

import numpy as np

from ._checks import broadcast, real_scalar, real_vector, same_length, strictly_increasing
from .errors import MeasureError, RuleViolation

# VALID counts as high above the highest input low level of 3.3 V CMOS, so that any level a
# receiver could read as high is judged, and only once VDD is past SUPPLY_FLOOR_V. Near 0 V a
# floating VALID can sit above half of VDD while nothing in the sensor runs.
VALID_HIGH_V = 0.8
SUPPLY_FLOOR_V = 1.5

# VDD has left its plateau once it is this far below it
PLATEAU_BAND_V = 0.01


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


def valid_high(valid, vdd):
    """Boolean vector, true where VALID is above VALID_HIGH_V and VDD (a number or a vector of the
    same length) is above SUPPLY_FLOOR_V."""
    where = "valid_high"
    valid = real_vector(where, "valid", valid, 1)
    vdd = real_vector(where, "vdd", np.atleast_1d(vdd), 1)
    if vdd.size not in (1, valid.size):
        raise MeasureError(f"{where}: vdd has {vdd.size} points, VALID {valid.size}")
    valid, vdd = broadcast(where, valid=valid, vdd=vdd)
    return (valid > VALID_HIGH_V) & (vdd > SUPPLY_FLOOR_V)


def dip_start(t, vdd, plateau):
    """Time of the last sample at the plateau (within PLATEAU_BAND_V) before VDD first falls from
    it. Raises MeasureError when VDD never reaches the plateau or never leaves it, because the
    record then holds no dip."""
    where = "dip_start"
    t, vdd = _record(where, t, vdd)
    plateau = real_scalar(where, "plateau", plateau)
    at = vdd >= plateau - PLATEAU_BAND_V
    if not np.any(at):
        raise MeasureError(f"{where}: VDD never reaches its plateau of {plateau:.6g} V (highest {vdd.max():.6g} V)")
    first = int(np.argmax(at))
    below = np.flatnonzero(~at[first:])
    if below.size == 0:
        raise MeasureError(f"{where}: VDD never falls from its plateau of {plateau:.6g} V, so the record holds no dip")
    return float(t[first + below[0] - 1])


def error_while_high(t, y, final, valid, vdd, start=None):
    """Largest abs(y - final) over the samples where VALID counts as high (valid_high) from start
    on (the whole record when start is None), and the time of that sample. Raises RuleViolation
    when VALID is never high there, because the error is then undefined."""
    where = "error_while_high"
    t, y = _record(where, t, y)
    valid = real_vector(where, "valid", valid, 2)
    same_length(where, t=t, valid=valid)
    final = real_scalar(where, "final", final)
    high = valid_high(valid, vdd)
    if start is not None:
        high &= t >= real_scalar(where, "start", start)
    if not np.any(high):
        raise RuleViolation(f"{where}: VALID is never high, so there is no error to judge")
    error = np.where(high, np.abs(y - final), -1.0)
    index = int(np.argmax(error))
    return float(error[index]), float(t[index])
