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


class FloorLags(NamedTuple):
    build: float
    recover: float
    worst: float


LAG_STEP = 5e-9


def floor_response(t, vdd, final, floor, build, recover, load_tau):
    """I_diff through a supply dip: final plus the floor's shift, which follows the supply with the
    lag build while it grows and recover while it shrinks, seen through the load's RC (load_tau).
    t starts at rest above the floor."""
    where = "floor_response"
    t = real_vector(where, "t", t, 2)
    vdd = real_vector(where, "vdd", vdd, 2)
    same_length(where, t=t, vdd=vdd)
    if min(build, recover, load_tau) <= 0:
        raise MeasureError(f"{where}: the lags must be > 0, got {build:.4g}, {recover:.4g}, {load_tau:.4g}")
    grid = np.arange(t[0], t[-1] + LAG_STEP, LAG_STEP)
    target = floor.knee * np.logaddexp(0.0, (floor.v_floor - np.interp(grid, t, vdd)) / floor.knee)
    grow, shrink, settle = (1 - np.exp(-LAG_STEP / tau) for tau in (build, recover, load_tau))
    sag, output = 0.0, np.empty(grid.size)
    seen = final
    for index, level in enumerate(target):
        sag += (grow if level > sag else shrink) * (level - sag)
        seen += settle * (final + floor.slope * sag - seen)
        output[index] = seen
    return np.interp(t, grid, output)


def fit_floor_lags(t, vdd, idiff, final, floor, load_tau):
    """The build and recover lags of floor_response fitted to a record of one supply dip that
    starts and ends at rest above the floor, with the largest residual."""
    where = "fit_floor_lags"
    t = real_vector(where, "t", t, 10)
    idiff = real_vector(where, "idiff", idiff, 10)
    same_length(where, t=t, idiff=idiff)
    final = real_scalar(where, "final", final)
    scale = float(np.max(np.abs(idiff - final)))
    if scale <= 0:
        raise MeasureError(f"{where}: the output does not move in the dip, so there is no lag to fit")

    def residual(p):
        return (floor_response(t, vdd, final, floor, np.exp(p[0]), np.exp(p[1]), load_tau) - idiff) / scale

    solution = optimize.least_squares(residual, [np.log(1e-6), np.log(1e-6)], max_nfev=200)
    if not solution.success:
        raise MeasureError(f"{where}: the fit did not converge ({solution.message})")
    return FloorLags(float(np.exp(solution.x[0])), float(np.exp(solution.x[1])),
                     float(np.max(np.abs(solution.fun)) * scale))
