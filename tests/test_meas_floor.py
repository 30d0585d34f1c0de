"""meas.floor: the output's shift below the supply floor, drawn and fitted back."""
import numpy as np
import pytest

from meas import MeasureError
from meas.floor import FloorFit, fit_floor, fit_floor_lags, floor_response, floor_shift

VDD = np.linspace(1.5, 3.3, 361)


def test_shift_is_zero_above_and_linear_below_the_floor():
    shift = floor_shift(np.array([3.3, 2.0, 1.9]), 2.6, 24e-6, 0.02)
    assert shift[0] == pytest.approx(0, abs=1e-12)
    assert shift[1] == pytest.approx(24e-6 * 0.6, rel=1e-6)
    assert shift[2] - shift[1] == pytest.approx(2.4e-6, rel=1e-6)


@pytest.mark.parametrize("v_floor, slope, knee", [(2.6, 24e-6, 0.02), (2.3, 10e-6, 0.05)])
def test_fit_recovers_the_floor(v_floor, slope, knee):
    idiff = -2.7e-6 + floor_shift(VDD, v_floor, slope, knee)
    fit = fit_floor(VDD, idiff, -2.7e-6, 1.9)
    assert fit.v_floor == pytest.approx(v_floor, abs=2e-3)
    assert fit.slope == pytest.approx(slope, rel=0.01)
    assert fit.knee == pytest.approx(knee, rel=0.05)
    assert fit.worst < 1e-9


def test_fit_leaves_out_points_below_the_lowest():
    idiff = -2.7e-6 + floor_shift(VDD, 2.6, 24e-6, 0.02)
    idiff[VDD < 1.8] = 0.0
    assert fit_floor(VDD, idiff, -2.7e-6, 1.9).slope == pytest.approx(24e-6, rel=0.01)


def test_fit_refuses_a_flat_output_and_garbled_input():
    with pytest.raises(MeasureError):
        fit_floor(VDD, np.full_like(VDD, -2.7e-6), -2.7e-6, 1.9)
    idiff = floor_shift(VDD, 2.6, 24e-6, 0.02)
    with pytest.raises(MeasureError):
        fit_floor(VDD, idiff[:-1], 0.0, 1.9)
    with pytest.raises(MeasureError):
        fit_floor(VDD, np.where(VDD > 3, np.nan, idiff), 0.0, 1.9)
    with pytest.raises(MeasureError):
        fit_floor(VDD, idiff, 0.0, 3.4)
    with pytest.raises(MeasureError):
        floor_shift(VDD, 2.6, 24e-6, 0.0)


DIP_T = np.arange(0, 20e-6, 10e-9)
DIP_VDD = np.interp(DIP_T, [0, 1e-6, 2e-6, 7e-6, 8e-6], [3.3, 3.3, 2.0, 2.0, 3.3])
FLOOR = FloorFit(2.6, 24e-6, 0.02, 0.0)


def test_response_builds_and_recovers_with_its_own_lags():
    vdd = np.interp(DIP_T, [0, 1e-6, 2e-6, 7e-6, 7.01e-6], [3.3, 3.3, 2.0, 2.0, 3.3])
    y = floor_response(DIP_T, vdd, -2.7e-6, FLOOR, 0.5e-6, 2e-6, 1e-12)
    deep = -2.7e-6 + 24e-6 * 0.6
    assert y[0] == pytest.approx(-2.7e-6, abs=1e-12)
    assert y[np.argmin(np.abs(DIP_T - 7e-6))] == pytest.approx(deep, rel=1e-3)
    # 2 us after the supply is back, one recover lag has passed
    after = y[np.argmin(np.abs(DIP_T - 9.01e-6))] + 2.7e-6
    assert after == pytest.approx((deep + 2.7e-6) * np.exp(-1), rel=0.02)


@pytest.mark.parametrize("build, recover", [(0.9e-6, 2.6e-6), (2.6e-6, 0.9e-6)])
def test_fit_recovers_the_lags_in_both_orders(build, recover):
    y = floor_response(DIP_T, DIP_VDD, -2.7e-6, FLOOR, build, recover, 100e-9)
    lags = fit_floor_lags(DIP_T, DIP_VDD, y, -2.7e-6, FLOOR, 100e-9)
    assert lags.build == pytest.approx(build, rel=0.02)
    assert lags.recover == pytest.approx(recover, rel=0.02)


def test_fit_lags_refuses_a_still_output_and_garbled_input():
    with pytest.raises(MeasureError):
        fit_floor_lags(DIP_T, DIP_VDD, np.full_like(DIP_T, -2.7e-6), -2.7e-6, FLOOR, 100e-9)
    y = floor_response(DIP_T, DIP_VDD, -2.7e-6, FLOOR, 1e-6, 2e-6, 100e-9)
    with pytest.raises(MeasureError):
        fit_floor_lags(DIP_T, DIP_VDD[:-1], y, -2.7e-6, FLOOR, 100e-9)
    with pytest.raises(MeasureError):
        fit_floor_lags(DIP_T, DIP_VDD, np.where(DIP_T > 5e-6, np.inf, y), -2.7e-6, FLOOR, 100e-9)
    with pytest.raises(MeasureError):
        floor_response(DIP_T, DIP_VDD, -2.7e-6, FLOOR, 0.0, 2e-6, 100e-9)
