"""Supply rejection: the largest transfer in a band and the amplitude of one tone."""

import numpy as np

from ._checks import complex_vector, real_scalar, real_vector, same_length, strictly_increasing
from .errors import MeasureError


def peak_magnitude(freq, response, f_low, f_high):
    """Largest |response| for f_low <= freq <= f_high; returns (magnitude, frequency).

    The band must hold at least two points of the sweep and lie inside it."""
    where = "peak_magnitude"
    f = real_vector(where, "freq", freq, 2)
    h = complex_vector(where, "response", response, 2)
    same_length(where, freq=f, response=h)
    strictly_increasing(where, "freq", f)
    f_low = real_scalar(where, "f_low", f_low)
    f_high = real_scalar(where, "f_high", f_high)
    if not f_low < f_high:
        raise MeasureError(f"{where}: f_low={f_low:.6g} must be below f_high={f_high:.6g}")
    slack = 1e-9 * f_high
    if f[0] > f_low + slack or f[-1] < f_high - slack:
        raise MeasureError(f"{where}: the sweep covers {f[0]:.6g} to {f[-1]:.6g} Hz, not {f_low:.6g} to {f_high:.6g} Hz")
    inside = np.flatnonzero((f >= f_low - slack) & (f <= f_high + slack))
    if inside.size < 2:
        raise MeasureError(f"{where}: fewer than two points between {f_low:.6g} and {f_high:.6g} Hz")
    k = inside[int(np.argmax(np.abs(h[inside])))]
    return float(np.abs(h[k])), float(f[k])


def magnitude_at(freq, response, frequency):
    """|response| at frequency, interpolated linearly in log frequency."""
    where = "magnitude_at"
    f = real_vector(where, "freq", freq, 2)
    h = complex_vector(where, "response", response, 2)
    same_length(where, freq=f, response=h)
    strictly_increasing(where, "freq", f)
    frequency = real_scalar(where, "frequency", frequency)
    if f[0] <= 0 or not f[0] <= frequency <= f[-1]:
        raise MeasureError(f"{where}: {frequency:.6g} Hz is outside the sweep {f[0]:.6g} to {f[-1]:.6g} Hz")
    return float(np.interp(np.log10(frequency), np.log10(f), np.abs(h)))


def tone_amplitude(t, y, frequency, periods):
    """Amplitude (peak) of the component of y at frequency over the last whole periods of the
    record, from a single-bin Fourier sum on a uniform resampling; the mean is removed first."""
    where = "tone_amplitude"
    t = real_vector(where, "t", t, 2)
    y = real_vector(where, "y", y, 2)
    same_length(where, t=t, y=y)
    strictly_increasing(where, "t", t)
    frequency = real_scalar(where, "frequency", frequency)
    periods = real_scalar(where, "periods", periods)
    if frequency <= 0:
        raise MeasureError(f"{where}: frequency must be > 0, got {frequency:.6g}")
    if periods < 1 or periods != int(periods):
        raise MeasureError(f"{where}: periods must be a whole number of at least 1, got {periods:.6g}")
    span = periods / frequency
    if t[-1] - t[0] < span:
        raise MeasureError(f"{where}: the record lasts {t[-1] - t[0]:.6g} s, shorter than {int(periods)} periods")
    points = int(periods) * 200
    grid = t[-1] - span + np.arange(points) * (span / points)
    window = np.interp(grid, t, y)
    window = window - window.mean()
    return float(2 * np.abs(np.sum(window * np.exp(-2j * np.pi * frequency * grid))) / points)
