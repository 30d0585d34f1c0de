"""meas.sensor: run folder, crossings, the combined liveness check and the post wrapper."""

import numpy as np
import pytest

from meas import MeasureError, RuleViolation, check_live, crossings, live_in, run_from_environment, run_post
from meas.live import thermal_voltage

LIVE = dict(v_rptat=thermal_voltage(27.0) * np.log(8), temp_c=27.0, v_tap=0.6281, v_be=0.6275,
            i_kick=1e-12, i_ptat=2e-6, v_ota=0.74, ota_low=0.2, ota_high=1.9)


def test_run_from_environment(tmp_path):
    run = run_from_environment({"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "3.0", "SIGNOFF_TEMP": "-40"})
    assert (run.folder, run.vdd, run.temp_c) == (tmp_path, 3.0, -40.0)


@pytest.mark.parametrize("missing", ["SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP"])
def test_run_from_environment_missing(tmp_path, missing):
    environ = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "3.3", "SIGNOFF_TEMP": "27"}
    del environ[missing]
    with pytest.raises(MeasureError, match=missing):
        run_from_environment(environ)


def test_run_from_environment_garbled(tmp_path):
    with pytest.raises(MeasureError):
        run_from_environment({"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "3.3V", "SIGNOFF_TEMP": "27"})
    with pytest.raises(MeasureError, match="does not exist"):
        run_from_environment({"SIGNOFF_DIR": str(tmp_path / "no"), "SIGNOFF_VDD": "3.3", "SIGNOFF_TEMP": "27"})


def test_crossings_rising_and_falling():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
    level = np.array([0.0, 3.0, 3.0, 0.0, 0.0, 2.0])
    assert crossings(time, level, 1.5) == pytest.approx([0.5, 4.75])
    assert crossings(time, level, 1.5, rising=False) == pytest.approx([2.5])


def test_crossings_garbled():
    with pytest.raises(MeasureError):
        crossings([0.0, 2.0, 1.0], [0.0, 1.0, 2.0], 0.5)
    with pytest.raises(MeasureError):
        crossings([0.0, 1.0], [0.0, float("nan")], 0.5)


def test_check_live_returns_window_margins():
    margins = check_live(**LIVE)
    assert margins.margin_low == pytest.approx(0.54)
    assert margins.margin_high == pytest.approx(1.16)


@pytest.mark.parametrize("change, rule", [
    ({"v_rptat": 0.5 * thermal_voltage(27.0) * np.log(8)}, "ptat_live"),
    ({"v_tap": 0.6275 + 0.006}, "tap_live"),
    ({"i_kick": 0.05e-6}, "startup_released"),
    ({"v_ota": 0.1}, "inside_window"),
    ({"v_ota": 2.0}, "inside_window"),
])
def test_check_live_each_rule(change, rule):
    with pytest.raises(RuleViolation, match=rule):
        check_live(**(LIVE | change))


def test_live_in_reads_the_bench_names():
    record = {"v(xdut.xcore.e8)": np.full(2, LIVE["v_rptat"]), "v(xdut.tap)": np.array([0.6281, 0.6281]),
              "v(xdut.vbe)": np.array([0.6275, 0.6275]), "kick": np.array([1e-12, 1e-12]),
              "iptat": np.array([2e-6, 2e-6]), "v(xdut.otaout)": np.array([0.74, 1.85]),
              "v(xdut.mir)": np.array([0.7, 0.7]), "v(wl)": np.array([0.5, 0.5]), "v(wh)": np.array([1.9, 1.9])}
    assert live_in(record, 27.0, slice(0, 1)).margin_high == pytest.approx(1.16)
    assert live_in(record, 27.0).margin_high == pytest.approx(0.05)
    with pytest.raises(KeyError):
        live_in(record, 27.0, prefix="")


def test_run_post_exit_codes(capsys):
    def dead():
        raise RuleViolation("tap_live: 20 mV")

    def garbled():
        raise MeasureError("no such file")

    assert run_post("bench", lambda: None) == 0
    assert run_post("bench", dead) == 0
    out = capsys.readouterr().out
    assert "not live" in out and "=" not in out.split("tap_live")[0]
    assert run_post("bench", garbled) == 1
    assert "cannot measure" in capsys.readouterr().err
