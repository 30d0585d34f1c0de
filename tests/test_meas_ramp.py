"""meas.ramp: the largest value in a window or above a supply floor, and a pin's distance from its rail."""
import numpy as np
import pytest

from meas import MeasureError
from meas.ramp import largest_above_floor, largest_in, rail_error

T = np.linspace(0, 60e-6, 601)
SUPPLY = np.clip(T / 10e-6, 0, 1) * 3.3


def spikes(first, second):
    """A trace at 0 with one excursion at 5 us, while the supply is at 1.65 V, and one at 30 us."""
    y = np.zeros_like(T)
    y[50] = first
    y[300] = second
    return y


def test_largest_in_sees_only_its_window():
    value, when = largest_in(T, spikes(2.0, 0.5), 20e-6, 50e-6)
    assert (value, when) == pytest.approx((0.5, 30e-6))


@pytest.mark.parametrize("first, second", [(-0.8, 0.4), (0.4, -0.8)])
def test_largest_in_by_magnitude_in_both_orders(first, second):
    value, _ = largest_in(T, spikes(first, second), 0, 60e-6, magnitude=True)
    assert value == pytest.approx(0.8)
    signed, _ = largest_in(T, spikes(first, second), 0, 60e-6)
    assert signed == pytest.approx(0.4)


@pytest.mark.parametrize("start, stop", [(-1e-6, 20e-6), (20e-6, 70e-6), (30e-6, 20e-6)])
def test_largest_in_refuses_a_window_outside_the_record(start, stop):
    with pytest.raises(MeasureError):
        largest_in(T, spikes(1, 1), start, stop)


def test_floor_hides_what_happens_below_it():
    value, when = largest_above_floor(T, spikes(2.0, 0.5), SUPPLY, 1.5, 50e-6)
    assert (value, when) == pytest.approx((2.0, 5e-6))
    value, when = largest_above_floor(T, spikes(2.0, 0.5), SUPPLY, 1.7, 50e-6)
    assert (value, when) == pytest.approx((0.5, 30e-6))


def test_floor_stops_at_the_stop_time():
    value, _ = largest_above_floor(T, spikes(0.1, 0.5), SUPPLY, 1.5, 20e-6)
    assert value == pytest.approx(0.1)


@pytest.mark.parametrize("first, second", [(-300e-9, 100e-9), (100e-9, -300e-9)])
def test_floor_by_magnitude_in_both_orders(first, second):
    value, _ = largest_above_floor(T, spikes(first, second), SUPPLY, 1.5, 50e-6, magnitude=True)
    assert value == pytest.approx(300e-9)


def test_floor_never_reached_is_an_error():
    with pytest.raises(MeasureError):
        largest_above_floor(T, spikes(1, 1), SUPPLY, 3.5, 50e-6)
    with pytest.raises(MeasureError):
        largest_above_floor(T, spikes(1, 1), SUPPLY, 1.5, 80e-6)


def test_rail_error_of_a_low_and_a_high_pin():
    low = np.where(T < 15e-6, 0.66, 0.033)
    high = SUPPLY - low
    assert rail_error(T, low, SUPPLY, "low", 15e-6, 60e-6) == pytest.approx((0.01, 15e-6))
    assert rail_error(T, high, SUPPLY, "high", 15e-6, 60e-6) == pytest.approx((0.01, 15e-6))
    assert rail_error(T, low, SUPPLY, "low", 12e-6, 60e-6)[0] == pytest.approx(0.2)


def test_rail_error_with_the_rest_swapped_sees_the_other_rail():
    low = np.full_like(T, 0.033)
    assert rail_error(T, low, SUPPLY, "high", 15e-6, 60e-6)[0] == pytest.approx(0.99)


def test_rail_error_refuses_bad_input():
    low = np.zeros_like(T)
    with pytest.raises(MeasureError):
        rail_error(T, low, SUPPLY, "middle", 15e-6, 60e-6)
    with pytest.raises(MeasureError):
        rail_error(T, low, SUPPLY, "low", 0, 60e-6)
    garbled = low.copy()
    garbled[400] = np.nan
    with pytest.raises(MeasureError):
        rail_error(T, garbled, SUPPLY, "low", 15e-6, 60e-6)
    with pytest.raises(MeasureError):
        largest_in(T[:-1], low, 0, 50e-6)
    with pytest.raises(MeasureError):
        largest_in(T[::-1], low, 0, 50e-6)
