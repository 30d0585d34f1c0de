"""Off-state figures of a supply ramp: the largest value of a signal in a time window or once the
supply has passed a floor, and how far a pin strays from its rest rail."""

import numpy as np

from ._checks import real_scalar, real_vector, same_length, strictly_increasing
from .errors import MeasureError


def _record(where, t, **signals):
    t = real_vector(where, "t", t, 2)
    signals = {name: real_vector(where, name, values, 2) for name, values in signals.items()}
    same_length(where, t=t, **signals)
    strictly_increasing(where, "t", t)
    return t, signals


def _window(where, t, start, stop):
    start = real_scalar(where, "start", start)
    stop = real_scalar(where, "stop", stop)
    if not t[0] <= start < stop <= t[-1]:
        raise MeasureError(f"{where}: window {start:.6g} to {stop:.6g} s is not inside the record "
                           f"({t[0]:.6g} to {t[-1]:.6g} s)")
    return (t >= start) & (t <= stop)


def _largest(where, t, y, inside, magnitude):
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"{where}: fewer than two samples to judge")
    values = np.abs(y) if magnitude else y
    index = int(np.flatnonzero(inside)[np.argmax(values[inside])])
    return float(values[index]), float(t[index])


def largest_in(t, y, start, stop, magnitude=False):
    """Largest y (or abs(y)) over start <= t <= stop, and its time. The window must lie inside
    the record."""
    where = "largest_in"
    t, signals = _record(where, t, y=y)
    return _largest(where, t, signals["y"], _window(where, t, start, stop), magnitude)


def largest_above_floor(t, y, supply, floor, stop, magnitude=False):
    """Largest y (or abs(y)) over the samples before stop at which the supply is above floor, and
    its time. A supply that never passes the floor before stop leaves nothing to judge, which is
    an error."""
    where = "largest_above_floor"
    t, signals = _record(where, t, y=y, supply=supply)
    floor = real_scalar(where, "floor", floor)
    stop = real_scalar(where, "stop", stop)
    if stop > t[-1]:
        raise MeasureError(f"{where}: stop {stop:.6g} s is after the record's end {t[-1]:.6g} s")
    inside = (signals["supply"] > floor) & (t <= stop)
    if not np.any(inside):
        raise MeasureError(f"{where}: the supply never passes {floor:.6g} V before {stop:.6g} s")
    return _largest(where, t, signals["y"], inside, magnitude)


def rail_error(t, v, supply, rest, start, stop):
    """Largest distance of a pin from its rest rail ("low" for VSS, "high" for the supply) over
    start <= t <= stop, as a fraction of the supply at each sample, and its time."""
    where = "rail_error"
    if rest not in ("low", "high"):
        raise MeasureError(f"{where}: rest must be 'low' or 'high', got {rest!r}")
    t, signals = _record(where, t, v=v, supply=supply)
    supply = signals["supply"]
    inside = _window(where, t, start, stop)
    if np.any(supply[inside] <= 0):
        raise MeasureError(f"{where}: the supply is not above 0 V inside the window")
    distance = signals["v"] if rest == "low" else supply - signals["v"]
    fraction = np.where(inside, distance / np.where(inside, supply, 1.0), 0.0)
    return _largest(where, t, fraction, inside, False)
