"""meas.floor: the output's shift below the supply floor, drawn and fitted back."""
import numpy as np
import pytest

from meas import MeasureError
from meas.floor import fit_floor, floor_shift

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
