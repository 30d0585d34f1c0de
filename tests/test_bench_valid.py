"""bench/valid.py on synthetic records: known answers, worst picks, a dead or stuck circuit, bad input."""
import numpy as np
import pytest

from test_bench_posts import COLD, LIVE, assert_dead, assert_error, live, measure, save, spoil_file

FINAL = 2e-6
COLUMNS = ["time", "v(vdd)", "v(en)", "idiff", "v(valid)", *LIVE]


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


@pytest.mark.parametrize("excursions, worst, when", [((40e-9, -90e-9), 90, 60), ((-90e-9, 40e-9), 90, 50)])
def test_valid_worst_in_both_orders(tmp_path, excursions, worst, when):
    figures = measure("valid", tmp_path, valid_record(excursions), COLD)
    assert figures == pytest.approx({"error_na": worst, "error_time_us": when, "final_ua": 2}, abs=0.01)


def test_valid_error_only_while_high(tmp_path):
    figures = measure("valid", tmp_path, valid_record((0.0, 0.0)), COLD)
    assert figures["error_na"] == pytest.approx(0, abs=0.01)


def stuck_low(values):
    values["v(valid)"][:] = 0.0


def low_at_end(values):
    values["v(valid)"][-1] = 0.0


def unsettled(values):
    values["idiff"] += 20e-9 * (values["time"] > 130e-6)


def dead_tap(values):
    values["v(xdut.tap)"][-1] += 20e-3


@pytest.mark.parametrize("spoil", [stuck_low, low_at_end, unsettled, dead_tap])
def test_valid_dead(tmp_path, spoil):
    record = valid_record()
    spoil(record["valid.dat"][1])
    assert_dead("valid", tmp_path, record, COLD)


@pytest.mark.parametrize("how", ["missing", "text", "column"])
def test_valid_bad_input(tmp_path, how):
    save(tmp_path, valid_record())
    spoil_file(tmp_path / "valid.dat", how, "iptat")
    assert_error("valid", tmp_path, COLD)
