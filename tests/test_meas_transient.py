"""meas.transient: VALID's delay, its time high around a dip, and the difference of two runs."""
import numpy as np
import pytest

from meas import MeasureError, RuleViolation
from meas.transient import dip_end, high_again, supply_levels, time_high, valid_delay, worst_difference

T = np.linspace(0, 100e-6, 10001)
FLAT = np.full_like(T, 3.3)
VDD = np.interp(T, [0, 40e-6, 41e-6, 46e-6, 47e-6], [3.3, 3.3, 2.0, 2.0, 3.3])


def steps(*edges):
    """VALID at 3.3 V between each pair of edges (seconds), else 0 V."""
    valid = np.zeros_like(T)
    for rise, fall in zip(edges[::2], edges[1::2]):
        valid[(T >= rise) & (T < fall)] = 3.3
    return valid


def test_delay_from_the_edge_to_valid_high():
    assert valid_delay(T, steps(3.5e-6, 1), FLAT, 1e-6) == pytest.approx(2.5e-6, abs=20e-9)


def test_delay_ignores_valid_below_its_level():
    valid = np.where(T > 2e-6, 0.7, 0.0) + steps(6e-6, 1) * 0.9
    assert valid_delay(T, valid, FLAT, 1e-6) == pytest.approx(5e-6, abs=20e-9)


def test_delay_refuses_valid_high_at_the_edge_or_never_high():
    with pytest.raises(RuleViolation):
        valid_delay(T, steps(0, 1), FLAT, 1e-6)
    with pytest.raises(RuleViolation):
        valid_delay(T, np.zeros_like(T), FLAT, 1e-6)


def test_dip_end_is_where_the_supply_is_back():
    assert dip_end(T, VDD, 3.3, 40e-6) == pytest.approx(47e-6, abs=0.02e-6)
    with pytest.raises(MeasureError):
        dip_end(T, np.full_like(T, 3.3), 3.3, 40e-6)
    with pytest.raises(MeasureError):
        dip_end(T, np.where(T > 40e-6, 2.0, 3.3), 3.3, 40e-6)


@pytest.mark.parametrize("edges, high, again", [((0, 1), 7e-6, 0.0), ((0, 42e-6, 60e-6, 1), 2e-6, 13e-6),
                                                ((0, 44e-6, 45e-6, 1), 6e-6, 0.0)])
def test_time_high_in_the_dip_and_high_again_after(edges, high, again):
    valid = steps(*edges)
    assert time_high(T, valid, VDD, 40e-6, 47e-6) == pytest.approx(high, abs=20e-9)
    assert high_again(T, valid, VDD, 47e-6, 100e-6) == pytest.approx(again, abs=20e-9)


def test_time_high_needs_the_supply_past_its_floor():
    supply = np.where((T > 41e-6) & (T < 46e-6), 1.2, 3.3)
    assert time_high(T, np.full_like(T, 3.3), supply, 40e-6, 47e-6) == pytest.approx(2e-6, abs=20e-9)


def test_high_again_refuses_valid_low_at_the_end():
    with pytest.raises(RuleViolation):
        high_again(T, steps(0, 90e-6), VDD, 47e-6, 95e-6)
    assert high_again(T, steps(0, 90e-6), VDD, 47e-6, 85e-6) == 0.0


RAMP = np.interp(T, [0, 10e-6, 50e-6, 90e-6], [3.3, 3.3, 1.7, 3.3])


@pytest.mark.parametrize("fall, rise", [(1.95, 1.97), (2.2, 2.0)])
def test_supply_levels_on_a_slow_ramp(fall, rise):
    valid = np.where(((T < 50e-6) & (RAMP > fall)) | ((T >= 50e-6) & (RAMP > rise)), RAMP, 0.0)
    low, high = supply_levels(T, valid, RAMP, 5e-6, 100e-6)
    assert low == pytest.approx(fall, abs=5e-3)
    assert high == pytest.approx(rise, abs=5e-3)


def test_supply_levels_refuse_valid_that_never_falls():
    with pytest.raises(RuleViolation):
        supply_levels(T, RAMP, RAMP, 5e-6, 100e-6)
    with pytest.raises(RuleViolation):
        supply_levels(T, np.where(T < 50e-6, RAMP, 0.0), RAMP, 5e-6, 100e-6)


def run(offsets, valid_edges=(2e-6, 1)):
    """Output at 1 uA with offsets at 30 us and 60 us."""
    y = np.full_like(T, 1e-6)
    for at, offset in zip((30e-6, 60e-6), offsets):
        y[np.argmin(np.abs(T - at))] += offset
    return {"t": T, "y": y, "valid": steps(*valid_edges), "vdd": VDD}


@pytest.mark.parametrize("offsets, worst, when", [((50e-9, -200e-9), 200e-9, 60e-6), ((-200e-9, 50e-9), 200e-9, 30e-6)])
def test_worst_difference_in_both_orders(offsets, worst, when):
    difference, at = worst_difference(run(offsets), run((0, 0)), 0, 100e-6)
    assert difference == pytest.approx(worst, rel=1e-3)
    assert at == pytest.approx(when, abs=0.02e-6)
    assert worst_difference(run((0, 0)), run(offsets), 0, 100e-6)[0] == pytest.approx(worst, rel=1e-3)


def test_worst_difference_only_where_both_are_high():
    other = run((0, 0), (2e-6, 50e-6))
    difference, at = worst_difference(run((50e-9, -200e-9)), other, 0, 100e-6)
    assert difference == pytest.approx(50e-9, rel=1e-3)
    assert at == pytest.approx(30e-6, abs=0.02e-6)


def test_worst_difference_on_different_time_points():
    other = run((0, 0))
    coarse = {key: value[::4] for key, value in run((0, 0)).items()}
    coarse["y"] = coarse["y"] + 80e-9
    assert worst_difference(coarse, other, 0, 100e-6)[0] == pytest.approx(80e-9, rel=1e-3)


def test_worst_difference_refuses_never_both_high_and_garbled_input():
    with pytest.raises(RuleViolation):
        worst_difference(run((0, 0), (2e-6, 20e-6)), run((0, 0), (30e-6, 1)), 0, 100e-6)
    broken = run((0, 0))
    broken["y"] = broken["y"][:-1]
    with pytest.raises(MeasureError):
        worst_difference(broken, run((0, 0)), 0, 100e-6)
    missing = run((0, 0))
    del missing["valid"]
    with pytest.raises(MeasureError):
        worst_difference(missing, run((0, 0)), 0, 100e-6)
    with pytest.raises(MeasureError):
        worst_difference(run((0, 0)), run((0, 0)), 0, 200e-6)
    with pytest.raises(MeasureError):
        time_high(T, "garbled", VDD, 40e-6, 47e-6)
    with pytest.raises(MeasureError):
        valid_delay(T, np.where(T > 50e-6, np.nan, 0.0), FLAT, 1e-6)
