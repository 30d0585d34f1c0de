"""meas.valid: the settled value at the end of a record and the error while VALID is high."""
import numpy as np
import pytest

from meas import MeasureError, RuleViolation, error_while_high, settled_value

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


def test_error_counts_only_while_the_flag_is_high():
    flag = np.where(T > 50e-6, 3.3, 0.0)
    error, when = error_while_high(T, pulses(-300e-9, 150e-9), 1e-6, flag, 1.65)
    assert error == pytest.approx(150e-9)
    assert when == pytest.approx(70e-6)


def test_error_with_the_flag_inverted_sees_the_other_excursion():
    flag = np.where(T > 50e-6, 0.0, 3.3)
    error, when = error_while_high(T, pulses(-300e-9, 150e-9), 1e-6, flag, 1.65)
    assert error == pytest.approx(300e-9)
    assert when == pytest.approx(20e-6)


@pytest.mark.parametrize("first, second, worst", [(80e-9, -160e-9, 160e-9), (-160e-9, 80e-9, 160e-9)])
def test_error_picks_the_worst_in_both_orders(first, second, worst):
    error, _ = error_while_high(T, pulses(first, second), 1e-6, np.full_like(T, 3.3), 1.65)
    assert error == pytest.approx(worst)


def test_error_follows_a_level_that_moves_with_the_supply():
    supply = np.where((T > 60e-6) & (T < 80e-6), 2.0, 3.3)
    valid = np.full_like(T, 1.2)
    error, when = error_while_high(T, pulses(50e-9, 120e-9), 1e-6, valid, supply / 2)
    assert error == pytest.approx(120e-9)
    assert when == pytest.approx(70e-6)


def test_error_is_undefined_when_the_flag_never_rises():
    with pytest.raises(RuleViolation):
        error_while_high(T, pulses(0, 0), 1e-6, np.zeros_like(T), 1.65)


def test_error_refuses_garbled_input():
    with pytest.raises(MeasureError):
        error_while_high(T, pulses(0, 0), 1e-6, np.zeros(10), 1.65)
    with pytest.raises(MeasureError):
        error_while_high(T, pulses(0, 0), 1e-6, np.full_like(T, 3.3), np.ones(10))
    with pytest.raises(MeasureError):
        error_while_high(T, pulses(0, 0), float("nan"), np.full_like(T, 3.3), 1.65)
    with pytest.raises(MeasureError):
        error_while_high(T, "garbled", 1e-6, np.full_like(T, 3.3), 1.65)
