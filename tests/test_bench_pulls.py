"""bench/pulls.py on synthetic records: known answers, the worst pin in both orders, a dead pull, bad input."""
import numpy as np
import pytest

from test_bench_posts import COLD, assert_dead, assert_error, measure, save, spoil_file

PINS = ("en", "trim3", "trim2", "trim1", "trim0")
COLUMNS = ["temp-sweep"] + [f"pull_{pin}" for pin in PINS]


def pulls_record(peaks=(30e-9, 12e-9, 20e-9, 25e-9, 40e-9), first=-40.0, last=150.0):
    """Each pull current peaks at -40 C and falls to half of that at the hot end."""
    temp = np.linspace(first, last, 20)
    values = {"temp-sweep": temp}
    for pin, peak in zip(PINS, peaks):
        values[f"pull_{pin}"] = peak * (1 - 0.5 * (temp - first) / (last - first))
    return {"pulls.dat": (COLUMNS, values)}


@pytest.mark.parametrize("peaks", [(30e-9, 12e-9, 20e-9, 25e-9, 40e-9), (40e-9, 25e-9, 20e-9, 12e-9, 30e-9)])
def test_pulls_worst_in_both_orders(tmp_path, peaks):
    figures = measure("pulls", tmp_path, pulls_record(peaks), COLD)
    for pin, peak in zip(PINS, peaks):
        assert figures[f"pull_{pin}_na"] == pytest.approx(peak * 1e9, rel=1e-6)
    assert figures["pull_max_na"] == pytest.approx(40, rel=1e-6)


def test_pulls_dead_pin(tmp_path):
    record = pulls_record()
    record["pulls.dat"][1]["pull_trim3"][3] = -1e-12
    assert_dead("pulls", tmp_path, record, COLD)


def test_pulls_short_sweep(tmp_path):
    save(tmp_path, pulls_record(last=100.0))
    assert_error("pulls", tmp_path, COLD)


@pytest.mark.parametrize("how", ["missing", "text", "column"])
def test_pulls_bad_input(tmp_path, how):
    save(tmp_path, pulls_record())
    spoil_file(tmp_path / "pulls.dat", how, "pull_trim1")
    assert_error("pulls", tmp_path, COLD)
