"""The wake-up of the output after EN, as the Verilog-A model draws it: a dead time, then the
core's currents through two equal lags and the start-up kick as the difference of the two."""

from typing import NamedTuple

import numpy as np
from scipy import optimize, signal

from ._checks import real_scalar, real_vector, same_length, strictly_increasing
from .errors import MeasureError

STEP = 2e-9


class WakeFit(NamedTuple):
    dead: float
    tau: float
    kick: float
    rms: float
    worst: float


def wake_response(t, final, dead, tau, kick, load_tau):
    """I_diff at times t after EN rises, seen through the load's RC (load_tau): zero for the dead
    time, then final (1 - (1 + x) e^-x) + kick x e^-x with x = (t - dead) / tau."""
    where = "wake_response"
    t = real_vector(where, "t", t, 1)
    values = [real_scalar(where, name, value) for name, value in
              (("final", final), ("dead", dead), ("tau", tau), ("kick", kick), ("load_tau", load_tau))]
    final, dead, tau, kick, load_tau = values
    if dead < 0 or tau <= 0 or load_tau <= 0:
        raise MeasureError(f"{where}: dead time, tau and load tau must be positive, got {dead:.4g}, {tau:.4g}, {load_tau:.4g}")
    grid = np.arange(0.0, max(float(t.max()), 0.0) + 2 * STEP, STEP)
    x = np.maximum(grid - dead, 0.0) / tau
    drive = final * (1 - (1 + x) * np.exp(-x)) + kick * x * np.exp(-x)
    decay = np.exp(-STEP / load_tau)
    output = signal.lfilter([1 - decay], [1, -decay], drive)
    return np.interp(t, grid, output, left=0.0)


def fit_wake(t, idiff, start, final, load_tau):
    """Dead time, tau and kick (WakeFit, with the rms and largest residual) that draw the record
    (t, idiff) from the EN edge at start on. Raises MeasureError when the record is garbled, holds
    no kick, or the fit does not converge."""
    where = "fit_wake"
    t = real_vector(where, "t", t, 10)
    idiff = real_vector(where, "idiff", idiff, 10)
    same_length(where, t=t, idiff=idiff)
    strictly_increasing(where, "t", t)
    start = real_scalar(where, "start", start)
    final = real_scalar(where, "final", final)
    load_tau = real_scalar(where, "load_tau", load_tau)
    after = t >= start
    if np.count_nonzero(after) < 10:
        raise MeasureError(f"{where}: fewer than ten samples after the EN edge at {start:.4g} s")
    since, y = t[after] - start, idiff[after]

    # first guess: the peak above the final value sits one tau after the dead time
    peak = int(np.argmax(y - final))
    rise = y[peak] - final
    if rise <= 0 or since[peak] <= 0:
        raise MeasureError(f"{where}: the output never rises above its final value, so there is no kick to fit")
    moving = np.flatnonzero(np.abs(y) > 0.05 * abs(y[peak]))
    dead = since[moving[0]] if moving.size else 0.0
    tau = max(since[peak] - dead, 10 * STEP)
    guess = [np.log(max(dead, STEP)), np.log(tau), rise * np.e]

    scale = abs(rise)

    def residual(p):
        return (wake_response(since, final, np.exp(p[0]), np.exp(p[1]), p[2], load_tau) - y) / scale

    solution = optimize.least_squares(residual, guess, x_scale=[1.0, 1.0, scale], max_nfev=400)
    if not solution.success:
        raise MeasureError(f"{where}: the fit did not converge ({solution.message})")
    error = solution.fun * scale
    return WakeFit(float(np.exp(solution.x[0])), float(np.exp(solution.x[1])), float(solution.x[2]),
                   float(np.sqrt(np.mean(error ** 2))), float(np.max(np.abs(error))))
