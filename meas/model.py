"""Parameter fits of the tsense Verilog-A model from the block runs of bench model, and the
temperature reading by which the model is compared with the transistors.

Every fit takes swept data in file order (temperature strictly increasing) and returns a named
tuple of the model's parameters in SI units with the largest residual of the fit. Missing,
garbled or non-finite input, a fit that does not converge and a parameter outside its physical
range raise MeasureError."""

import math
from typing import NamedTuple

import numpy as np
from scipy import constants, optimize

from ._checks import real_scalar, real_vector, same_length, strictly_increasing
from .errors import MeasureError

# reference temperatures of the fits (K), and the reading: null (C) and the datasheet's slope (A/C)
T_REF = 323.15
T_LEAK = 423.15
NULL_C = 50.0
SLOPE = 118e-9


class Leakage(NamedTuple):
    current: float
    activation: float
    residual: float


class Ptat(NamedTuple):
    resistance: float
    tc1: float
    tc2: float
    leakage: float
    residual: float


class Resistance(NamedTuple):
    resistance: float
    tc1: float
    tc2: float
    residual: float


class TrimStep(NamedTuple):
    step: float
    residual: float


class Vbe(NamedTuple):
    vg0: float
    vbe0: float
    eta: float
    residual: float


class Offset(NamedTuple):
    vos0: float
    vos1: float
    vos2: float
    residual: float


class Gain(NamedTuple):
    gain: float
    spread: float


class ReadingError(NamedTuple):
    error_c: float
    at_c: float
    signed_c: float


def _sweep(where, temp_c, values, name, min_len):
    temp = real_vector(where, "temp_c", temp_c, min_len)
    values = real_vector(where, name, values, min_len)
    same_length(where, temp_c=temp, **{name: values})
    strictly_increasing(where, "temp_c", temp)
    return temp, values


def _kelvin(where, temp_c):
    kelvin = np.asarray(temp_c, dtype=float) + constants.zero_Celsius
    if np.any(kelvin <= 0):
        raise MeasureError(f"{where}: temperature below absolute zero")
    return kelvin


def thermal_voltage_k(kelvin):
    return constants.k * kelvin / constants.e


def leakage_shape(temp_c, activation):
    """Collector-substrate leakage relative to its value at T_LEAK: (T/T_LEAK)^3
    exp(Vg/V_T(T_LEAK) - Vg/V_T(T)), the diffusion current of a reverse-biased junction."""
    kelvin = _kelvin("leakage_shape", temp_c)
    exponent = activation / thermal_voltage_k(T_LEAK) - activation / thermal_voltage_k(kelvin)
    return (kelvin / T_LEAK) ** 3 * np.exp(exponent)


def _solve(where, residual, start, bounds):
    try:
        result = optimize.least_squares(residual, start, bounds=bounds, x_scale="jac", xtol=1e-12, ftol=1e-12)
    except (ValueError, FloatingPointError) as error:
        raise MeasureError(f"{where}: the fit failed ({error})") from None
    if not result.success or not np.all(np.isfinite(result.x)):
        raise MeasureError(f"{where}: the fit did not converge ({result.message})")
    return result.x, float(np.max(np.abs(result.fun)))


def two_point(v_low, i_low, v_high, i_high):
    """Resistance from two forced voltages and their currents, and the part of the current at
    v_high that the resistance does not carry (a leakage in parallel, taken as independent of the
    voltage). Arrays are taken point by point."""
    where = "two_point"
    v_low = real_vector(where, "v_low", v_low)
    i_low = real_vector(where, "i_low", i_low)
    v_high = real_vector(where, "v_high", v_high)
    i_high = real_vector(where, "i_high", i_high)
    same_length(where, v_low=v_low, i_low=i_low, v_high=v_high, i_high=i_high)
    dv, di = v_high - v_low, i_high - i_low
    if np.any(dv <= 0) or np.any(di <= 0):
        raise MeasureError(f"{where}: the current must rise with the voltage at every point")
    resistance = dv / di
    return resistance, i_high - v_high / resistance


def fit_leakage(temp_c, current):
    """Leakage current at T_LEAK and its activation voltage, least squares on the current."""
    where = "fit_leakage"
    temp, current = _sweep(where, temp_c, current, "current", 4)
    peak = float(np.max(current))
    if peak <= 0:
        raise MeasureError(f"{where}: no positive leakage to fit")

    def residual(p):
        return (p[0] * peak * leakage_shape(temp, p[1]) - current) / peak

    start = [1 / float(leakage_shape(temp[int(np.argmax(current))], 1.1)), 1.1]
    (scale, activation), worst = _solve(where, residual, start, ([0, 0.3], [np.inf, 2.0]))
    if not 0.31 < activation < 1.99:
        raise MeasureError(f"{where}: the activation ran to its bound ({activation:.4g} V)")
    return Leakage(scale * peak, float(activation), worst * peak)


def fit_ptat(temp_c, current, activation):
    """PTAT cell current as (kT/q) ln 8 / R(T) plus a leakage of the given activation:
    R(T) = R (1 + tc1 dT + tc2 dT^2), dT = T - T_REF. The residual is relative."""
    where = "fit_ptat"
    temp, current = _sweep(where, temp_c, current, "current", 5)
    activation = real_scalar(where, "activation", activation)
    if np.any(current <= 0):
        raise MeasureError(f"{where}: the PTAT current must be positive")
    kelvin = _kelvin(where, temp)
    dt = kelvin - T_REF
    ideal = thermal_voltage_k(kelvin) * math.log(8)
    shape = leakage_shape(temp, activation)
    middle = int(np.argmin(np.abs(dt)))
    r_start = float(ideal[middle] / current[middle])
    i_scale = float(current[middle])

    def residual(p):
        resistance = p[0] * r_start * (1 + p[1] * 1e-4 * dt + p[2] * 1e-6 * dt**2)
        return (ideal / resistance + p[3] * i_scale * shape) / current - 1

    (ratio, tc1, tc2, leak), worst = _solve(where, residual, [1, 0, 0, 0],
                                            ([0.2, -1e3, -1e3, 0], [5, 1e3, 1e3, 10]))
    return Ptat(ratio * r_start, tc1 * 1e-4, tc2 * 1e-6, leak * i_scale, worst)


def ptat_parts(temp_c, ptat, activation):
    """The two parts of a fitted PTAT current: (kT/q) ln 8 / R(T), and the leakage."""
    kelvin = _kelvin("ptat_parts", real_vector("ptat_parts", "temp_c", temp_c))
    dt = kelvin - T_REF
    ideal = thermal_voltage_k(kelvin) * math.log(8) / (ptat.resistance * (1 + ptat.tc1 * dt + ptat.tc2 * dt**2))
    return ideal, ptat.leakage * leakage_shape(temp_c, activation)


def resistance_at(temp_c, fitted):
    """A fitted resistance R (1 + tc1 dT + tc2 dT^2) at the temperatures given."""
    dt = _kelvin("resistance_at", real_vector("resistance_at", "temp_c", temp_c)) - T_REF
    return fitted.resistance * (1 + fitted.tc1 * dt + fitted.tc2 * dt**2)


def fit_resistance(temp_c, resistance):
    """R(T) = R (1 + tc1 dT + tc2 dT^2) about T_REF; the residual is relative."""
    where = "fit_resistance"
    temp, resistance = _sweep(where, temp_c, resistance, "resistance", 4)
    if np.any(resistance <= 0):
        raise MeasureError(f"{where}: the resistance must be positive")
    dt = _kelvin(where, temp) - T_REF
    c2, c1, c0 = np.polyfit(dt, resistance, 2)
    if c0 <= 0:
        raise MeasureError(f"{where}: the fitted resistance at T_REF is not positive ({c0:.6g})")
    worst = float(np.max(np.abs(np.polyval([c2, c1, c0], dt) / resistance - 1)))
    return Resistance(float(c0), float(c1 / c0), float(c2 / c0), worst)


def fit_trim_step(codes, resistance, default_code=8):
    """Straight line through R(code); returns its slope relative to the line's value at the
    default code, and the largest relative deviation from the line."""
    where = "fit_trim_step"
    codes = real_vector(where, "codes", codes, 3)
    resistance = real_vector(where, "resistance", resistance, 3)
    same_length(where, codes=codes, resistance=resistance)
    strictly_increasing(where, "codes", codes)
    if np.any(resistance <= 0):
        raise MeasureError(f"{where}: the resistance must be positive")
    slope, intercept = np.polyfit(codes, resistance, 1)
    at_default = slope * default_code + intercept
    worst = float(np.max(np.abs((slope * codes + intercept) / resistance - 1)))
    return TrimStep(float(slope / at_default), worst)


def fit_vbe(temp_c, vbe, bias_ratio):
    """Bandgap equation of a diode whose bias is a PTAT current raised by bias_ratio:
    VBE = VG0 - (VG0 - VBE0) T/T_REF - eta V_T ln(T/T_REF) + V_T ln(bias_ratio). Linear least
    squares; the residual is in volts."""
    where = "fit_vbe"
    temp, vbe = _sweep(where, temp_c, vbe, "vbe", 4)
    ratio = real_vector(where, "bias_ratio", np.broadcast_to(bias_ratio, vbe.shape).copy(), 1)
    if np.any(ratio <= 0):
        raise MeasureError(f"{where}: bias_ratio must be positive")
    kelvin = _kelvin(where, temp)
    vt = thermal_voltage_k(kelvin)
    x = kelvin / T_REF
    basis = np.column_stack([1 - x, x, -vt * np.log(x)])
    target = vbe - vt * np.log(ratio)
    (vg0, vbe0, eta), *_ = np.linalg.lstsq(basis, target, rcond=None)
    worst = float(np.max(np.abs(basis @ [vg0, vbe0, eta] - target)))
    return Vbe(float(vg0), float(vbe0), float(eta), worst)


def fit_offset(temp_c, offset):
    """OTA offset (tap minus VBE) as vos0 + vos1 dT + vos2 dT^2 about T_REF; residual in volts."""
    where = "fit_offset"
    temp, offset = _sweep(where, temp_c, offset, "offset", 4)
    dt = _kelvin(where, temp) - T_REF
    c2, c1, c0 = np.polyfit(dt, offset, 2)
    worst = float(np.max(np.abs(np.polyval([c2, c1, c0], dt) - offset)))
    return Offset(float(c0), float(c1), float(c2), worst)


def gain(ratio):
    """Mean of a mirror's output-to-unit current ratio over the points given, and the ratio's
    largest departure from that mean."""
    ratio = real_vector("gain", "ratio", ratio)
    mean = float(np.mean(ratio))
    if mean <= 0:
        raise MeasureError(f"gain: the gain is not positive ({mean:.6g})")
    return Gain(mean, float(np.max(np.abs(ratio - mean))))


def reading_c(idiff):
    """Temperature read from the differential output current: NULL_C plus I_diff over the
    datasheet's nominal slope."""
    return NULL_C + np.asarray(real_vector("reading_c", "idiff", np.atleast_1d(idiff)), dtype=float) / SLOPE


def reading_error(temp_model, idiff_model, temp_circuit, idiff_circuit):
    """Largest difference of the model's and the circuit's readings over a common sweep, the
    temperature where it occurs, and its sign (model minus circuit)."""
    where = "reading_error"
    temp_model, idiff_model = _sweep(where, temp_model, idiff_model, "idiff_model", 2)
    temp_circuit, idiff_circuit = _sweep(where, temp_circuit, idiff_circuit, "idiff_circuit", 2)
    if temp_model.shape != temp_circuit.shape or np.any(np.abs(temp_model - temp_circuit) > 1e-6):
        raise MeasureError(f"{where}: the model and the circuit were not swept over the same temperatures")
    difference = reading_c(idiff_model) - reading_c(idiff_circuit)
    worst = int(np.argmax(np.abs(difference)))
    return ReadingError(float(abs(difference[worst])), float(temp_model[worst]), float(difference[worst]))
