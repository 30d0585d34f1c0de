"""VALID and the output of two runs of one deck side by side: VALID's delay after EN, its time
high during and after a supply dip, and the largest output difference while both VALIDs are high."""

import numpy as np

from ._checks import real_scalar, real_vector, same_length, strictly_increasing
from .errors import MeasureError, RuleViolation
from .valid import PLATEAU_BAND_V, valid_high

GRID_STEP = 1e-9


def _record(where, t, **vectors):
    t = real_vector(where, "t", t, 2)
    strictly_increasing(where, "t", t)
    clean = {name: real_vector(where, name, values, 2) for name, values in vectors.items()}
    same_length(where, t=t, **clean)
    return t, clean


def _window(where, t, start, stop):
    start, stop = real_scalar(where, "start", start), real_scalar(where, "stop", stop)
    if not t[0] <= start < stop <= t[-1]:
        raise MeasureError(f"{where}: the window {start:.6g} to {stop:.6g} s is not inside the record "
                           f"({t[0]:.6g} to {t[-1]:.6g} s)")
    return np.arange(start, stop, GRID_STEP)


def _high_on(grid, t, valid, vdd):
    return valid_high(np.interp(grid, t, valid), np.interp(grid, t, vdd))


def valid_delay(t, valid, vdd, edge):
    """Time from edge (EN's rising edge) to the first point after it where VALID counts as high.
    Raises RuleViolation when VALID is already high at the edge or never rises after it."""
    where = "valid_delay"
    t, vectors = _record(where, t, valid=valid, vdd=vdd)
    grid = _window(where, t, edge, t[-1])
    high = _high_on(grid, t, vectors["valid"], vectors["vdd"])
    if high[0]:
        raise RuleViolation(f"{where}: VALID is already high at the EN edge at {edge:.6g} s")
    if not np.any(high):
        raise RuleViolation(f"{where}: VALID never rises after the EN edge at {edge:.6g} s")
    return float(grid[np.argmax(high)] - edge)


def dip_end(t, vdd, plateau, start):
    """Time of the first sample after start at which VDD is back at its plateau (within
    PLATEAU_BAND_V). Raises MeasureError when it never comes back."""
    where = "dip_end"
    t, vectors = _record(where, t, vdd=vdd)
    plateau, start = real_scalar(where, "plateau", plateau), real_scalar(where, "start", start)
    left = np.flatnonzero((t > start) & (vectors["vdd"] < plateau - PLATEAU_BAND_V))
    if left.size == 0:
        raise MeasureError(f"{where}: VDD does not leave its plateau of {plateau:.6g} V after {start:.6g} s")
    back = np.flatnonzero((t > t[left[0]]) & (vectors["vdd"] >= plateau - PLATEAU_BAND_V))
    if back.size == 0:
        raise MeasureError(f"{where}: VDD does not come back to its plateau of {plateau:.6g} V")
    return float(t[back[0]])


def time_high(t, valid, vdd, start, stop):
    """Total time in [start, stop) during which VALID counts as high."""
    where = "time_high"
    t, vectors = _record(where, t, valid=valid, vdd=vdd)
    grid = _window(where, t, start, stop)
    return float(np.count_nonzero(_high_on(grid, t, vectors["valid"], vectors["vdd"])) * GRID_STEP)


def high_again(t, valid, vdd, after, stop):
    """Time from after until VALID counts as high through stop: zero when it is high from after on.
    Raises RuleViolation when it is low at stop."""
    where = "high_again"
    t, vectors = _record(where, t, valid=valid, vdd=vdd)
    grid = _window(where, t, after, stop)
    high = _high_on(grid, t, vectors["valid"], vectors["vdd"])
    if not high[-1]:
        raise RuleViolation(f"{where}: VALID is low at {stop:.6g} s")
    low = np.flatnonzero(~high)
    return 0.0 if low.size == 0 else float(grid[low[-1] + 1] - after)


def supply_levels(t, valid, vdd, start, stop):
    """VDD where VALID first stops counting as high after start, and where it last starts again
    before stop, on a slow supply ramp down and back up. Raises RuleViolation when VALID does not
    fall and come back in that window."""
    where = "supply_levels"
    t, vectors = _record(where, t, valid=valid, vdd=vdd)
    grid = _window(where, t, start, stop)
    supply = np.interp(grid, t, vectors["vdd"])
    high = valid_high(np.interp(grid, t, vectors["valid"]), supply)
    falls, rises = np.flatnonzero(high[:-1] & ~high[1:]), np.flatnonzero(~high[:-1] & high[1:])
    if not high[0] or not high[-1] or falls.size == 0:
        raise RuleViolation(f"{where}: VALID does not fall and come back between {start:.6g} and {stop:.6g} s")
    return float(supply[falls[0] + 1]), float(supply[rises[-1] + 1])


def worst_difference(first, second, start, stop):
    """Largest abs(y1 - y2) in [start, stop) where both records' VALIDs count as high, and its time.
    Each record is a dict with t, y, valid and vdd; the two may have different time points. Raises
    RuleViolation when the two VALIDs are never high together there."""
    where = "worst_difference"
    records = []
    for name, record in (("first", first), ("second", second)):
        missing = [key for key in ("t", "y", "valid", "vdd") if key not in record]
        if missing:
            raise MeasureError(f"{where}: the {name} record has no {', '.join(missing)}")
        records.append(_record(f"{where} ({name})", record["t"], y=record["y"], valid=record["valid"],
                               vdd=record["vdd"]))
    (t1, one), (t2, two) = records
    grid = _window(where, np.array([max(t1[0], t2[0]), min(t1[-1], t2[-1])]), start, stop)
    both = _high_on(grid, t1, one["valid"], one["vdd"]) & _high_on(grid, t2, two["valid"], two["vdd"])
    if not np.any(both):
        raise RuleViolation(f"{where}: the two VALIDs are never high together from {start:.6g} to {stop:.6g} s")
    difference = np.where(both, np.abs(np.interp(grid, t1, one["y"]) - np.interp(grid, t2, two["y"])), -1.0)
    index = int(np.argmax(difference))
    return float(difference[index]), float(grid[index])
