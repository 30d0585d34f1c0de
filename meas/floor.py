"""The output below the supply floor, as the Verilog-A model draws it: a shift that grows
linearly once VDD falls under v_floor, with a soft knee."""

from typing import NamedTuple

import numpy as np
from scipy import optimize

from ._checks import real_scalar, real_vector, same_length
from .errors import MeasureError


class FloorFit(NamedTuple):
    v_floor: float
    slope: float
    knee: float
    worst: float


def floor_shift(vdd, v_floor, slope, knee):
    """slope * knee * ln(1 + exp((v_floor - vdd) / knee)): zero well above v_floor and
    slope * (v_floor - vdd) well below it."""
    where = "floor_shift"
    vdd = real_vector(where, "vdd", np.atleast_1d(vdd), 1)
    knee = real_scalar(where, "knee", knee)
    if knee <= 0:
        raise MeasureError(f"{where}: knee must be > 0, got {knee:.4g}")
    return real_scalar(where, "slope", slope) * knee * np.logaddexp(0.0, (real_scalar(where, "v_floor", v_floor) - vdd) / knee)


def fit_floor(vdd, idiff, final, lowest):
    """v_floor, slope and knee of floor_shift fitted to idiff - final over the points with VDD at or
    above lowest (a quasi-static supply ramp), with the largest residual. Raises MeasureError when
    the input is garbled or the output never departs from its final value there."""
    where = "fit_floor"
    vdd = real_vector(where, "vdd", vdd, 5)
    idiff = real_vector(where, "idiff", idiff, 5)
    same_length(where, vdd=vdd, idiff=idiff)
    final = real_scalar(where, "final", final)
    lowest = real_scalar(where, "lowest", lowest)
    inside = vdd >= lowest
    if np.count_nonzero(inside) < 5:
        raise MeasureError(f"{where}: fewer than five points at or above {lowest:.4g} V")
    v, shift = vdd[inside], idiff[inside] - final
    deepest = int(np.argmin(v))
    if shift[deepest] <= 0 or v[deepest] >= v.max():
        raise MeasureError(f"{where}: the output does not rise above its final value at low VDD, so there is no floor to fit")

    # first guess: a straight line from the lowest point to where half of the shift is left
    half = v[np.argmin(np.abs(shift - shift[deepest] / 2))]
    slope = shift[deepest] / 2 / max(half - v[deepest], 1e-3)
    guess = [half + shift[deepest] / 2 / slope, slope, 0.05]
    scale = shift[deepest]

    def residual(p):
        return (floor_shift(v, p[0], p[1], abs(p[2]) + 1e-4) - shift) / scale

    solution = optimize.least_squares(residual, guess, x_scale=[0.1, slope, 0.01], max_nfev=400)
    if not solution.success:
        raise MeasureError(f"{where}: the fit did not converge ({solution.message})")
    v_floor, slope, knee = solution.x
    return FloorFit(float(v_floor), float(slope), float(abs(knee) + 1e-4), float(np.max(np.abs(solution.fun)) * scale))
