"""meas.trim: trim choice and reading error on synthetic transfers with known answers."""

import numpy as np
import pytest

from meas import MeasureError
from meas import trim
from meas.model import SLOPE

TEMP = np.arange(-40.0, 151.0, 1.0)


def transfer(null_c, slope=SLOPE):
    return slope * (TEMP - null_c)


def family(nulls):
    return np.array([transfer(null) for null in nulls])


# nulls and the code closest to 50 C

def test_nulls_are_found_at_each_code():
    assert trim.nulls(TEMP, family([55.3, 50.0, 44.25])) == pytest.approx([55.3, 50.0, 44.25], abs=1e-9)


def test_a_falling_transfer_still_gives_its_null():
    assert trim.nulls(TEMP, [-transfer(61.5)])[0] == pytest.approx(61.5, abs=1e-9)


def test_closest_picks_the_nearer_value_in_either_order():
    assert trim.closest([51.0, 49.6], 50.0) == 1
    assert trim.closest([49.6, 51.0], 50.0) == 0
    assert trim.closest([50.4, 48.0], 50.0) == 0
    assert trim.closest([48.0, 50.4], 50.0) == 1


def test_closest_keeps_the_first_of_a_tie():
    assert trim.closest([49.0, 51.0], 50.0) == 0


# one-point trim at 50 C

def test_the_tester_picks_the_code_that_reads_50_c():
    assert trim.one_point_code(TEMP, family([52.6, 51.3, 50.1, 48.8])) == 2
    assert trim.one_point_code(TEMP, family([48.8, 50.1, 51.3, 52.6])) == 1


def test_the_reading_at_50_c_is_interpolated_between_points():
    sweep = np.array([40.0, 60.0])
    values = trim.at_temperature(sweep, [[0.0, 20e-6], [-10e-6, 10e-6]], 50.0)
    assert values == pytest.approx([10e-6, 0.0], abs=1e-15)


def test_a_point_outside_the_sweep_raises():
    with pytest.raises(MeasureError, match="outside the sweep"):
        trim.at_temperature(TEMP, family([50.0]), 160.0)


# reading and its error

def test_the_nominal_reading_is_50_c_plus_current_over_118_na():
    assert trim.nominal_reading([0.0, 1.18e-6, -2.36e-6]) == pytest.approx([50.0, 60.0, 30.0], abs=1e-9)


def test_a_slope_off_by_two_reads_half_the_span():
    reading = trim.nominal_reading(transfer(50.0, SLOPE / 2))
    worst = trim.worst_error(TEMP, reading)
    assert worst.error_c == pytest.approx(50.0, abs=1e-9)
    assert worst.at_c == 150.0
    assert worst.signed_c == pytest.approx(-50.0, abs=1e-9)


def test_the_error_keeps_its_sign_and_place():
    reading = TEMP.copy()
    reading[10] += 0.7
    reading[150] -= 1.2
    worst = trim.worst_error(TEMP, reading)
    assert (worst.error_c, worst.at_c, worst.signed_c) == pytest.approx((1.2, TEMP[150], -1.2))
    reading[10] += 1.0
    worst = trim.worst_error(TEMP, reading)
    assert (worst.error_c, worst.at_c, worst.signed_c) == pytest.approx((1.7, TEMP[10], 1.7))


def test_the_part_slope_removes_a_gain_error():
    idiff = transfer(50.0, 105.8e-9)
    assert trim.worst_error(TEMP, trim.nominal_reading(idiff)).error_c == pytest.approx(10.34, abs=0.01)
    assert trim.worst_error(TEMP, trim.part_slope_reading(TEMP, idiff)).error_c == pytest.approx(0.0, abs=1e-9)


def test_a_negative_part_slope_raises():
    with pytest.raises(MeasureError, match="not positive"):
        trim.part_slope_reading(TEMP, -transfer(50.0))


# spread

def test_spread_of_known_values():
    spread = trim.spread([48.0, 52.0, 50.0, 54.0])
    assert spread.mean == pytest.approx(51.0)
    assert spread.sigma == pytest.approx(np.std([48.0, 52.0, 50.0, 54.0], ddof=1))
    assert (spread.low, spread.high) == (48.0, 54.0)


# missing or garbled input

@pytest.mark.parametrize("bad", [None, "49.5", [], [[1.0, 2.0]], [np.nan, 1.0]])
def test_garbled_values_raise(bad):
    with pytest.raises(MeasureError):
        trim.closest(bad, 50.0)


def test_a_family_of_the_wrong_length_raises():
    with pytest.raises(MeasureError, match="codes x"):
        trim.nulls(TEMP, family([50.0])[:, :-1])


def test_a_transfer_with_no_null_raises():
    with pytest.raises(MeasureError):
        trim.nulls(TEMP, [transfer(200.0)])


def test_readings_of_another_length_raise():
    with pytest.raises(MeasureError, match="readings"):
        trim.worst_error(TEMP, TEMP[:-1])


def test_a_single_value_has_no_spread():
    with pytest.raises(MeasureError):
        trim.spread([50.0])
