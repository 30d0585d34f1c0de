"""Trim choice and reading error of the sensor's transfer at every trim code."""

from typing import NamedTuple

import numpy as np

from ._checks import real_array, real_scalar, real_vector, strictly_increasing
from .errors import MeasureError
from .fit import line_fit, zero_crossing
from .model import NULL_C, SLOPE


class Worst(NamedTuple):
    error_c: float
    at_c: float
    signed_c: float


class Spread(NamedTuple):
    mean: float
    sigma: float
    low: float
    high: float


def _family(where, temp_c, idiff_by_code):
    temp = real_vector(where, "temp_c", temp_c, 2)
    strictly_increasing(where, "temp_c", temp)
    family = real_array(where, "idiff_by_code", idiff_by_code)
    if family.ndim != 2 or family.shape[1] != temp.size or family.shape[0] < 1:
        raise MeasureError(f"{where}: idiff_by_code must be codes x {temp.size} temperatures, got {family.shape}")
    return temp, family


def nulls(temp_c, idiff_by_code):
    """Zero crossing of I_diff for each code (one row of idiff_by_code a code)."""
    temp, family = _family("nulls", temp_c, idiff_by_code)
    return np.array([zero_crossing(temp, row) for row in family])


def closest(values, target):
    """Index of the value closest to target; of two equally close, the first."""
    values = real_vector("closest", "values", values)
    target = real_scalar("closest", "target", target)
    return int(np.argmin(np.abs(values - target)))


def at_temperature(temp_c, idiff_by_code, at_c):
    """Each code's I_diff at at_c, interpolated linearly; at_c must lie inside the sweep."""
    temp, family = _family("at_temperature", temp_c, idiff_by_code)
    at_c = real_scalar("at_temperature", "at_c", at_c)
    if not temp[0] <= at_c <= temp[-1]:
        raise MeasureError(f"at_temperature: {at_c:g} C is outside the sweep {temp[0]:g} to {temp[-1]:g} C")
    return np.array([np.interp(at_c, temp, row) for row in family])


def one_point_code(temp_c, idiff_by_code, at_c=NULL_C):
    """The code a tester picks at one temperature: the one whose reading there is closest to it."""
    readings = NULL_C + at_temperature(temp_c, idiff_by_code, at_c) / SLOPE
    return closest(readings, at_c)


def worst_error(temp_c, reading_c):
    """Largest |reading - temperature|, where it occurs, and its sign."""
    temp = real_vector("worst_error", "temp_c", temp_c)
    reading = real_vector("worst_error", "reading_c", reading_c)
    if reading.shape != temp.shape:
        raise MeasureError(f"worst_error: {reading.size} readings for {temp.size} temperatures")
    error = reading - temp
    index = int(np.argmax(np.abs(error)))
    return Worst(float(abs(error[index])), float(temp[index]), float(error[index]))


def nominal_reading(idiff, slope=SLOPE):
    """Reading with the datasheet's conversion, NULL_C + I_diff / slope."""
    slope = real_scalar("nominal_reading", "slope", slope)
    if slope <= 0:
        raise MeasureError(f"nominal_reading: the slope must be positive, got {slope:g}")
    return NULL_C + real_vector("nominal_reading", "idiff", np.atleast_1d(idiff)) / slope


def part_slope_reading(temp_c, idiff):
    """Reading with the part's own least-squares slope in place of the nominal one."""
    slope, _ = line_fit(temp_c, idiff)
    if slope <= 0:
        raise MeasureError(f"part_slope_reading: the part's slope is not positive ({slope:.4g} A/C)")
    return nominal_reading(idiff, slope)


def spread(values):
    """Mean, sample standard deviation, lowest and highest of at least two values."""
    values = real_vector("spread", "values", values, 2)
    return Spread(float(np.mean(values)), float(np.std(values, ddof=1)), float(np.min(values)), float(np.max(values)))
