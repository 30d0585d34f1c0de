"""bench/power_ramp.py on synthetic records: known answers, the worse ramp in both orders, what lies
below the supply floor or after the wake, a dead instance, bad input."""
import numpy as np
import pytest

from test_bench_posts import TT, assert_dead, assert_error, live, measure, save, spoil_file

RAMPS = {"fast": 1e-6, "slow": 10e-6}
FIGURES = ("idiff_max_na", "idd_max_ua", "en_max_v", "trim_error_pct")
NETS = ("xcore.e8", "tap", "vbe", "otaout", "mir")


def columns():
    names = ["time"]
    for ramp in RAMPS:
        short = ramp[0]
        names += [f"v(vdd_{ramp})", f"idd_{ramp}", f"v(en_{ramp})"]
        names += [f"v({pin}_{ramp})" for pin in ("t3", "t2", "t1", "t0")]
        names += [f"idiff_{ramp}"] + [f"v(x{ramp}.{net})" for net in NETS]
        names += [f"v(wh{short})", f"v(wl{short})", f"kick_{ramp}", f"iptat_{ramp}"]
    return names


def pulse(time, at, height):
    return np.where(np.isclose(time, at), height, 0.0)


def ramp_values(time, ramp, end, idiff, idd, en, trim_drop, vdd=3.3, temp=27.0):
    """One instance: off until 50 us with the excursions given at 20 us, EN driven after 50 us.
    Below the supply floor, within 5 us of the ramp's end and after the wake it does far worse."""
    supply = np.clip(time / end, 0, 1) * vdd
    woken = time > 50e-6
    early = 0.2 * end
    unsettled = end + 2e-6
    values = {f"v(vdd_{ramp})": supply,
              f"idd_{ramp}": 10e-9 + pulse(time, 20e-6, idd) + pulse(time, unsettled, 5e-6) + np.where(woken, 60e-6, 0),
              f"v(en_{ramp})": np.where(woken, supply, 0.01 + pulse(time, 20e-6, en)),
              f"v(t3_{ramp})": supply - pulse(time, 25e-6, trim_drop * vdd) - pulse(time, unsettled, 0.5 * vdd),
              f"v(t2_{ramp})": np.zeros_like(time), f"v(t1_{ramp})": np.full_like(time, 0.001),
              f"v(t0_{ramp})": pulse(time, unsettled, 0.4 * vdd),
              f"idiff_{ramp}": (pulse(time, 20e-6, idiff) + pulse(time, early, 300e-9)
                                + np.where(woken, 5e-6, 0))}
    sensor = live(temp, time.size, prefix=f"x{ramp}.")
    values |= {f"v(x{ramp}.{net})": sensor[f"v(x{ramp}.{net})"] for net in NETS}
    short = ramp[0]
    values |= {f"v(wh{short})": sensor["v(wh)"], f"v(wl{short})": sensor["v(wl)"],
               f"kick_{ramp}": sensor["kick"], f"iptat_{ramp}": sensor["iptat"]}
    return values


FAST = dict(idiff=40e-9, idd=0.2e-6, en=0.15, trim_drop=0.05)
SLOW = dict(idiff=-70e-9, idd=0.5e-6, en=0.3, trim_drop=0.02)


def ramp_record(fast=FAST, slow=SLOW, end=80e-6):
    time = np.round(np.arange(round(end / 0.1e-6) + 1) * 0.1e-6, 12)
    values = {"time": time}
    values |= ramp_values(time, "fast", RAMPS["fast"], **fast)
    values |= ramp_values(time, "slow", RAMPS["slow"], **slow)
    return {"power_ramp.dat": (columns(), values)}


def expected(case):
    return {"idiff_max_na": abs(case["idiff"]) * 1e9,
            "idd_max_ua": (case["idd"] + 10e-9) * 1e6, "en_max_v": case["en"] + 0.01,
            "trim_error_pct": case["trim_drop"] * 100}


@pytest.mark.parametrize("fast, slow", [(FAST, SLOW), (SLOW, FAST)], ids=["fast-first", "slow-first"])
def test_power_ramp_known_answer_in_both_orders(tmp_path, fast, slow):
    figures = measure("power_ramp", tmp_path, ramp_record(fast, slow), TT)
    want = {f"{name}_fast": value for name, value in expected(fast).items()}
    want |= {f"{name}_slow": value for name, value in expected(slow).items()}
    want |= {name: max(expected(fast)[name], expected(slow)[name]) for name in FIGURES}
    assert figures == pytest.approx(want, rel=1e-6, abs=1e-9)


@pytest.mark.parametrize("vector, value", [("v(xslow.tap)", 0.68), ("v(xfast.xcore.e8)", 0.01)])
def test_power_ramp_dead_at_the_end(tmp_path, vector, value):
    record = ramp_record()
    record["power_ramp.dat"][1][vector][-1] = value
    assert_dead("power_ramp", tmp_path, record, TT)


def test_power_ramp_short_run(tmp_path):
    save(tmp_path, ramp_record(end=45e-6))
    assert_error("power_ramp", tmp_path, TT)


def test_power_ramp_wrong_supply(tmp_path):
    record = ramp_record()
    record["power_ramp.dat"][1]["v(vdd_slow)"] *= 3.0 / 3.3
    save(tmp_path, record)
    assert_error("power_ramp", tmp_path, TT)


@pytest.mark.parametrize("how", ["missing", "text", "column"])
def test_power_ramp_bad_input(tmp_path, how):
    save(tmp_path, ramp_record())
    spoil_file(tmp_path / "power_ramp.dat", how, "v(t1_slow)")
    assert_error("power_ramp", tmp_path, TT)
