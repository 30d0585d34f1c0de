"""bench/valid.py on synthetic records: known answers, worst picks, a dead or stuck circuit, bad input."""
import numpy as np
import pytest

from test_bench_posts import COLD, LIVE, assert_dead, assert_error, live, measure, save, spoil_file

FINAL = 2e-6
COLUMNS = ["time", "v(vdd)", "v(en)", "idiff", "v(valid)", *LIVE]
RAMP, DIP = ["ramp"], ["dip"]


def valid_record(excursions=(40e-9, -90e-9), vdd=3.0, end=150e-6):
    """The output settles at FINAL; the excursions sit at 50 us and 60 us, while VALID is high, and a
    larger one at 5 us, while it is low. VALID rises at 40 us."""
    time = np.arange(0, end + 1e-9, 0.1e-6)
    idiff = np.full(time.size, FINAL)
    for at, excursion in zip((50e-6, 60e-6), excursions):
        idiff[np.argmin(np.abs(time - at))] += excursion
    idiff[np.argmin(np.abs(time - 5e-6))] += 5e-6
    values = {"time": time, "v(vdd)": np.full(time.size, vdd), "v(en)": np.full(time.size, vdd), "idiff": idiff,
              "v(valid)": np.where(time > 40e-6, vdd, 0.0)}
    values |= live(COLD["temp"], time.size)
    return {"valid.dat": (COLUMNS, values)}


def ramp_record(vdd=3.0):
    """A supply ramp from 0 V over 20 us with VALID floating at 60 % of VDD below 1 V, where the
    output is off by 12 uA, and 150 nA off when VDD passes 2 V."""
    record = valid_record((0.0, 0.0), vdd)
    values = record["valid.dat"][1]
    time = values["time"]
    supply = np.minimum(time / 20e-6, 1.0) * vdd
    values["v(vdd)"] = supply
    values["v(en)"] = supply
    values["v(valid)"] = np.where(supply < 1.0, 0.6 * supply, supply)
    values["idiff"] = np.where(supply < 1.0, FINAL + 12e-6, FINAL)
    values["idiff"][np.argmin(np.abs(supply - 2.0))] += 150e-9
    return record


def dip_record(dips=(-70e-9, 120e-9), vdd=3.0):
    """Power-up with VALID high and the output 60 uA off at 3 us, then two dips to 2.0 V from 60 us
    and 80 us, with excursions at 63 us and 83 us."""
    record = valid_record((0.0, 0.0), vdd)
    values = record["valid.dat"][1]
    time = values["time"]
    supply = np.interp(time, [0, 1e-6, 60e-6, 61e-6, 66e-6, 67e-6, 80e-6, 81e-6, 86e-6, 87e-6],
                       [0, vdd, vdd, 2.0, 2.0, vdd, vdd, 2.0, 2.0, vdd])
    values["v(vdd)"] = supply
    values["v(en)"] = supply
    values["v(valid)"] = np.where(time > 2e-6, supply, 0.0)
    idiff = np.full(time.size, FINAL)
    for at, excursion in zip((3e-6, 63e-6, 83e-6), (60e-6, *dips)):
        idiff[np.argmin(np.abs(time - at))] += excursion
    values["idiff"] = idiff
    return record


@pytest.mark.parametrize("excursions, worst, when", [((40e-9, -90e-9), 90, 60), ((-90e-9, 40e-9), 90, 50)])
def test_valid_worst_in_both_orders(tmp_path, excursions, worst, when):
    figures = measure("valid", tmp_path, valid_record(excursions), COLD, RAMP)
    assert figures == pytest.approx({"error_na": worst, "error_time_us": when, "final_ua": 2}, abs=0.01)


def test_valid_error_only_while_high(tmp_path):
    figures = measure("valid", tmp_path, valid_record((0.0, 0.0)), COLD, RAMP)
    assert figures["error_na"] == pytest.approx(0, abs=0.01)


def test_valid_floating_near_zero_on_the_ramp_is_not_high(tmp_path):
    figures = measure("valid", tmp_path, ramp_record(), COLD, RAMP)
    assert figures == pytest.approx({"error_na": 150, "error_time_us": 13.3, "final_ua": 2}, abs=0.01)


@pytest.mark.parametrize("dips, worst, when", [((-70e-9, 120e-9), 120, 83), ((120e-9, -70e-9), 120, 63)])
def test_valid_dip_leaves_out_the_power_up(tmp_path, dips, worst, when):
    figures = measure("valid", tmp_path, dip_record(dips), COLD, DIP)
    assert figures == pytest.approx({"error_na": worst, "error_time_us": when, "final_ua": 2, "dip_start_us": 60},
                                    abs=0.01)


def test_valid_ramp_case_judges_the_power_up(tmp_path):
    figures = measure("valid", tmp_path, dip_record(), COLD, RAMP)
    assert figures["error_na"] == pytest.approx(60e3, abs=0.01)


def stuck_low(values):
    values["v(valid)"][:] = 0.0


def low_at_end(values):
    values["v(valid)"][-1] = 0.0


def low_level_at_end(values):
    values["v(valid)"][-1] = 0.7


def unsettled(values):
    values["idiff"] += 20e-9 * (values["time"] > 130e-6)


def dead_tap(values):
    values["v(xdut.tap)"][-1] += 20e-3


@pytest.mark.parametrize("spoil", [stuck_low, low_at_end, low_level_at_end, unsettled, dead_tap])
def test_valid_dead(tmp_path, spoil):
    record = valid_record()
    spoil(record["valid.dat"][1])
    assert_dead("valid", tmp_path, record, COLD, RAMP)


@pytest.mark.parametrize("how", ["missing", "text", "column"])
def test_valid_bad_input(tmp_path, how):
    save(tmp_path, valid_record())
    spoil_file(tmp_path / "valid.dat", how, "iptat")
    assert_error("valid", tmp_path, COLD, RAMP)


@pytest.mark.parametrize("args", [[], ["both"], ["dip", "ramp"]])
def test_valid_needs_its_case(tmp_path, args):
    save(tmp_path, valid_record())
    assert_error("valid", tmp_path, COLD, args)


def test_valid_dip_case_needs_a_dip(tmp_path):
    save(tmp_path, valid_record())
    assert_error("valid", tmp_path, COLD, DIP)
