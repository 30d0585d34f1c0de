"""meas.valid: the settled value at the end of a record and the error while VALID is high."""
import numpy as np
import pytest

from meas import (SUPPLY_FLOOR_V, VALID_HIGH_V, MeasureError, RuleViolation, dip_start, error_while_high,
                  settled_value, valid_high)

T = np.linspace(0, 100e-6, 1001)


def test_settled_value_is_the_mean_of_the_last_span():
    y = np.where(T < 50e-6, 5e-6, 2e-6 + 1e-9 * np.sin(2 * np.pi * T / 10e-6))
    assert settled_value(T, y, 40e-6, 5e-9) == pytest.approx(2e-6, abs=0.2e-9)


def test_settled_value_refuses_a_record_still_moving():
    y = 2e-6 + 1e-6 * np.exp(-T / 20e-6)
    with pytest.raises(RuleViolation):
        settled_value(T, y, 40e-6, 5e-9)


@pytest.mark.parametrize("span", [200e-6, 0.0, -1e-6])
def test_settled_value_refuses_a_bad_span(span):
    with pytest.raises(MeasureError):
        settled_value(T, np.zeros_like(T), span, 5e-9)


def test_settled_value_refuses_garbled_input():
    y = np.zeros_like(T)
    y[500] = np.nan
    with pytest.raises(MeasureError):
        settled_value(T, y, 40e-6, 5e-9)
    with pytest.raises(MeasureError):
        settled_value(T, y[:-1], 40e-6, 5e-9)
    with pytest.raises(MeasureError):
        settled_value(T[::-1], np.zeros_like(T), 40e-6, 5e-9)


def pulses(first, second):
    """Output at 1 uA with two excursions, one at 20 us and one at 70 us."""
    y = np.full_like(T, 1e-6)
    y[200] += first
    y[700] += second
    return y


# where VALID counts as high

def test_valid_high_needs_the_level_and_the_supply():
    valid = np.array([0.79, 0.81, 0.81, 3.3, 3.3])
    vdd = np.array([3.3, 3.3, 1.49, 1.51, 0.0])
    assert list(valid_high(valid, vdd)) == [False, True, False, True, False]
    assert (VALID_HIGH_V, SUPPLY_FLOOR_V) == (0.8, 1.5)


def test_valid_high_takes_a_fixed_supply():
    assert list(valid_high([0.5, 1.0], 3.3)) == [False, True]
    assert not np.any(valid_high([0.5, 1.0], 1.2))


# error while high

def test_error_counts_only_while_valid_is_high():
    valid = np.where(T > 50e-6, 3.3, 0.0)
    error, when = error_while_high(T, pulses(-300e-9, 150e-9), 1e-6, valid, 3.3)
    assert error == pytest.approx(150e-9)
    assert when == pytest.approx(70e-6)


def test_error_with_valid_inverted_sees_the_other_excursion():
    valid = np.where(T > 50e-6, 0.0, 3.3)
    error, when = error_while_high(T, pulses(-300e-9, 150e-9), 1e-6, valid, 3.3)
    assert error == pytest.approx(300e-9)
    assert when == pytest.approx(20e-6)


@pytest.mark.parametrize("first, second, worst", [(80e-9, -160e-9, 160e-9), (-160e-9, 80e-9, 160e-9)])
def test_error_picks_the_worst_in_both_orders(first, second, worst):
    error, _ = error_while_high(T, pulses(first, second), 1e-6, np.full_like(T, 3.3), 3.3)
    assert error == pytest.approx(worst)


def test_valid_floating_near_zero_on_a_rising_supply_is_not_high():
    """VALID sits at 60 % of a supply that rises from 0 V, so it is above half of VDD from the
    start. The output carries 13 uA until VDD passes 1 V and 300 nA at 2 V."""
    vdd = np.minimum(T / 50e-6, 1.0) * 3.3
    valid = np.where(vdd < 1.0, 0.6 * vdd, vdd)
    y = np.where(vdd < 1.0, 14e-6, 1e-6)
    y[np.argmin(np.abs(vdd - 2.0))] += 300e-9
    error, when = error_while_high(T, y, 1e-6, valid, vdd)
    assert error == pytest.approx(300e-9)
    assert vdd[np.argmin(np.abs(T - when))] == pytest.approx(2.0, abs=0.01)


def test_valid_above_its_level_below_the_supply_floor_is_not_high():
    vdd = np.minimum(T / 50e-6, 1.0) * 3.3
    y = np.where(vdd < 1.4, 10e-6, 1e-6)
    error, _ = error_while_high(T, y, 1e-6, vdd, vdd)
    assert error == pytest.approx(0, abs=1e-15)


def test_error_from_the_dip_leaves_out_the_power_up():
    """Power-up error of 60 uA at 3 us while VALID is high; the dip from 60 us holds 200 nA."""
    vdd = np.interp(T, [0, 1e-6, 60e-6, 61e-6, 66e-6, 67e-6], [0, 3.3, 3.3, 2.0, 2.0, 3.3])
    valid = np.where(T > 2e-6, vdd, 0.0)
    y = np.full_like(T, 1e-6)
    y[30] += 60e-6
    y[640] -= 200e-9
    start = dip_start(T, vdd, 3.3)
    assert start == pytest.approx(60e-6)
    error, when = error_while_high(T, y, 1e-6, valid, vdd, start)
    assert error == pytest.approx(200e-9)
    assert when == pytest.approx(64e-6)
    assert error_while_high(T, y, 1e-6, valid, vdd)[0] == pytest.approx(60e-6)


def test_error_is_undefined_when_valid_never_rises():
    with pytest.raises(RuleViolation):
        error_while_high(T, pulses(0, 0), 1e-6, np.zeros_like(T), 3.3)
    with pytest.raises(RuleViolation):
        error_while_high(T, pulses(0, 0), 1e-6, np.full_like(T, 3.3), 3.3, start=200e-6)


def test_error_refuses_garbled_input():
    with pytest.raises(MeasureError):
        error_while_high(T, pulses(0, 0), 1e-6, np.zeros(10), 3.3)
    with pytest.raises(MeasureError):
        error_while_high(T, pulses(0, 0), 1e-6, np.full_like(T, 3.3), np.ones(10))
    with pytest.raises(MeasureError):
        error_while_high(T, pulses(0, 0), float("nan"), np.full_like(T, 3.3), 3.3)
    with pytest.raises(MeasureError):
        error_while_high(T, "garbled", 1e-6, np.full_like(T, 3.3), 3.3)
    with pytest.raises(MeasureError):
        error_while_high(T, pulses(0, 0), 1e-6, np.full_like(T, 3.3), None)
    with pytest.raises(MeasureError):
        error_while_high(T, pulses(0, 0), 1e-6, np.full_like(T, 3.3), 3.3, start=float("inf"))


# start of the dip

@pytest.mark.parametrize("plateau, at", [(3.3, 40e-6), (3.0, 40e-6)])
def test_dip_start_is_where_the_supply_leaves_its_plateau(plateau, at):
    vdd = np.interp(T, [0, 1e-6, at, at + 1e-6, 80e-6, 81e-6], [0, plateau, plateau, 2.0, 2.0, plateau])
    assert dip_start(T, vdd, plateau) == pytest.approx(at)


def test_dip_start_takes_the_first_of_two_dips():
    vdd = np.interp(T, [0, 1e-6, 30e-6, 31e-6, 40e-6, 41e-6, 70e-6, 80e-6], [0, 3.3, 3.3, 2.7, 2.7, 3.3, 3.3, 2.0])
    assert dip_start(T, vdd, 3.3) == pytest.approx(30e-6)


@pytest.mark.parametrize("vdd", [np.full_like(T, 3.3), np.minimum(T / 50e-6, 1.0) * 3.3, np.full_like(T, 3.0)])
def test_dip_start_refuses_a_record_without_a_dip(vdd):
    with pytest.raises(MeasureError):
        dip_start(T, vdd, 3.3)


def test_dip_start_refuses_garbled_input():
    vdd = np.interp(T, [0, 1e-6, 40e-6, 41e-6], [0, 3.3, 3.3, 2.0])
    with pytest.raises(MeasureError):
        dip_start(T, vdd[:-1], 3.3)
    with pytest.raises(MeasureError):
        dip_start(T, np.where(T > 50e-6, np.nan, vdd), 3.3)
    with pytest.raises(MeasureError):
        dip_start(T, vdd, "3.3")
