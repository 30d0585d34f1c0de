"""meas.transient: the edges of a supply dip and the difference of two runs."""
import numpy as np
import pytest

from meas import MeasureError
from meas.transient import dip_end, dip_start, worst_difference

T = np.linspace(0, 100e-6, 10001)
VDD = np.interp(T, [0, 40e-6, 41e-6, 46e-6, 47e-6], [3.3, 3.3, 2.0, 2.0, 3.3])


# start and end of the dip

@pytest.mark.parametrize("plateau, at", [(3.3, 40e-6), (3.0, 40e-6)])
def test_dip_start_is_where_the_supply_leaves_its_plateau(plateau, at):
    vdd = np.interp(T, [0, 1e-6, at, at + 1e-6, 80e-6, 81e-6], [0, plateau, plateau, 2.0, 2.0, plateau])
    assert dip_start(T, vdd, plateau) == pytest.approx(at, abs=0.02e-6)


def test_dip_start_takes_the_first_of_two_dips():
    vdd = np.interp(T, [0, 1e-6, 30e-6, 31e-6, 40e-6, 41e-6, 70e-6, 80e-6], [0, 3.3, 3.3, 2.7, 2.7, 3.3, 3.3, 2.0])
    assert dip_start(T, vdd, 3.3) == pytest.approx(30e-6, abs=0.02e-6)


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


def test_dip_end_is_where_the_supply_is_back():
    assert dip_end(T, VDD, 3.3, 40e-6) == pytest.approx(47e-6, abs=0.02e-6)
    with pytest.raises(MeasureError):
        dip_end(T, np.full_like(T, 3.3), 3.3, 40e-6)
    with pytest.raises(MeasureError):
        dip_end(T, np.where(T > 40e-6, 2.0, 3.3), 3.3, 40e-6)


# two runs side by side

def run(offsets):
    """Output at 1 uA with offsets at 30 us and 60 us."""
    y = np.full_like(T, 1e-6)
    for at, offset in zip((30e-6, 60e-6), offsets):
        y[np.argmin(np.abs(T - at))] += offset
    return {"t": T, "y": y}


@pytest.mark.parametrize("offsets, worst, when", [((50e-9, -200e-9), 200e-9, 60e-6), ((-200e-9, 50e-9), 200e-9, 30e-6)])
def test_worst_difference_in_both_orders(offsets, worst, when):
    difference, at = worst_difference(run(offsets), run((0, 0)), 0, 100e-6)
    assert difference == pytest.approx(worst, rel=1e-3)
    assert at == pytest.approx(when, abs=0.02e-6)
    assert worst_difference(run((0, 0)), run(offsets), 0, 100e-6)[0] == pytest.approx(worst, rel=1e-3)


def test_worst_difference_only_inside_the_window():
    difference, at = worst_difference(run((50e-9, -200e-9)), run((0, 0)), 0, 50e-6)
    assert difference == pytest.approx(50e-9, rel=1e-3)
    assert at == pytest.approx(30e-6, abs=0.02e-6)


def test_worst_difference_on_different_time_points():
    other = run((0, 0))
    coarse = {key: value[::4] for key, value in run((0, 0)).items()}
    coarse["y"] = coarse["y"] + 80e-9
    assert worst_difference(coarse, other, 0, 100e-6)[0] == pytest.approx(80e-9, rel=1e-3)


def test_worst_difference_refuses_garbled_input():
    broken = run((0, 0))
    broken["y"] = broken["y"][:-1]
    with pytest.raises(MeasureError):
        worst_difference(broken, run((0, 0)), 0, 100e-6)
    missing = run((0, 0))
    del missing["y"]
    with pytest.raises(MeasureError):
        worst_difference(missing, run((0, 0)), 0, 100e-6)
    with pytest.raises(MeasureError):
        worst_difference(run((0, 0)), run((0, 0)), 0, 200e-6)
    nan = run((0, 0))
    nan["y"] = np.where(T > 50e-6, np.nan, nan["y"])
    with pytest.raises(MeasureError):
        worst_difference(nan, run((0, 0)), 0, 100e-6)
