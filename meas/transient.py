"""A supply dip in a record, and the output of two runs of one deck side by side: where VDD leaves
its plateau and comes back, and the largest output difference of the two runs in a window."""

import numpy as np

from ._checks import real_scalar, real_vector, same_length, strictly_increasing
from .errors import MeasureError

GRID_STEP = 1e-9

# VDD has left its plateau once it is this far below it
PLATEAU_BAND_V = 0.01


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


def dip_start(t, vdd, plateau):
    """Time of the last sample at the plateau (within PLATEAU_BAND_V) before VDD first falls from
    it. Raises MeasureError when VDD never reaches the plateau or never leaves it, because the
    record then holds no dip."""
    where = "dip_start"
    t, vectors = _record(where, t, vdd=vdd)
    vdd = vectors["vdd"]
    plateau = real_scalar(where, "plateau", plateau)
    at = vdd >= plateau - PLATEAU_BAND_V
    if not np.any(at):
        raise MeasureError(f"{where}: VDD never reaches its plateau of {plateau:.6g} V (highest {vdd.max():.6g} V)")
    first = int(np.argmax(at))
    below = np.flatnonzero(~at[first:])
    if below.size == 0:
        raise MeasureError(f"{where}: VDD never falls from its plateau of {plateau:.6g} V, so the record holds no dip")
    return float(t[first + below[0] - 1])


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


def worst_difference(first, second, start, stop):
    """Largest abs(y1 - y2) in [start, stop), and its time. Each record is a dict with t and y; the
    two may have different time points."""
    where = "worst_difference"
    records = []
    for name, record in (("first", first), ("second", second)):
        missing = [key for key in ("t", "y") if key not in record]
        if missing:
            raise MeasureError(f"{where}: the {name} record has no {', '.join(missing)}")
        records.append(_record(f"{where} ({name})", record["t"], y=record["y"]))
    (t1, one), (t2, two) = records
    grid = _window(where, np.array([max(t1[0], t2[0]), min(t1[-1], t2[-1])]), start, stop)
    difference = np.abs(np.interp(grid, t1, one["y"]) - np.interp(grid, t2, two["y"]))
    index = int(np.argmax(difference))
    return float(difference[index]), float(grid[index])
