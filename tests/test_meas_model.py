"""meas.model: the model's parameter fits and the reading, on synthetic block data with known answers."""

import importlib.util
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy import constants

from meas import MeasureError, RuleViolation
from meas import model as fit

ROOT = Path(__file__).resolve().parent.parent
TEMP = np.arange(-40.0, 151.0, 5.0)
KELVIN = TEMP + constants.zero_Celsius
VT = constants.k * KELVIN / constants.e
DT = KELVIN - fit.T_REF


def load_bench():
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "bench" / "model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# leakage

def test_leakage_shape_is_one_at_its_reference_and_follows_the_diode_law():
    assert fit.leakage_shape(150.0, 1.1) == pytest.approx(1.0, rel=1e-12)
    kelvin = 100 + constants.zero_Celsius
    expected = (kelvin / fit.T_LEAK) ** 3 * math.exp(1.1 / (constants.k * fit.T_LEAK / constants.e)
                                                     - 1.1 / (constants.k * kelvin / constants.e))
    assert fit.leakage_shape(100.0, 1.1) == pytest.approx(expected, rel=1e-12)
    assert 0.005 < expected < 0.05


def test_fit_leakage_recovers_current_and_activation():
    result = fit.fit_leakage(TEMP, 184e-9 * fit.leakage_shape(TEMP, 1.09))
    assert result.current == pytest.approx(184e-9, rel=1e-6)
    assert result.activation == pytest.approx(1.09, abs=1e-6)
    assert result.residual < 1e-14


def test_fit_leakage_without_leakage_raises():
    with pytest.raises(MeasureError, match="no positive leakage"):
        fit.fit_leakage(TEMP, -1e-12 * np.ones_like(TEMP))


def test_fit_leakage_of_a_flat_current_raises():
    with pytest.raises(MeasureError, match="bound"):
        fit.fit_leakage(TEMP, np.full_like(TEMP, 1e-9))


def test_two_point_separates_resistance_from_leakage():
    resistance = 288e3 * (1 + 2e-4 * DT)
    leak = 5e-9 * fit.leakage_shape(TEMP, 1.1)
    low, high = 0.5 + 0 * TEMP, 0.6 + 0 * TEMP
    found, leakage = fit.two_point(low, low / resistance + leak, high, high / resistance + leak)
    assert found == pytest.approx(resistance, rel=1e-9)
    assert leakage == pytest.approx(leak, rel=1e-6, abs=1e-18)


def test_two_point_with_its_points_swapped_raises():
    with pytest.raises(MeasureError, match="must rise"):
        fit.two_point([0.6], [0.6 / 3e5], [0.5], [0.5 / 3e5])


# PTAT cell

def ptat_current(resistance, tc1, tc2, leakage, activation):
    return VT * math.log(8) / (resistance * (1 + tc1 * DT + tc2 * DT**2)) + leakage * fit.leakage_shape(TEMP, activation)


def test_fit_ptat_recovers_resistance_and_leakage():
    result = fit.fit_ptat(TEMP, ptat_current(28.07e3, 3.6e-5, 3.9e-7, 199e-9, 1.09), 1.09)
    assert result.resistance == pytest.approx(28.07e3, rel=1e-7)
    assert result.tc1 == pytest.approx(3.6e-5, rel=1e-4)
    assert result.tc2 == pytest.approx(3.9e-7, rel=1e-4)
    assert result.leakage == pytest.approx(199e-9, rel=1e-5)
    assert result.residual < 1e-9


def test_fit_ptat_halved_resistance_doubles_the_current():
    result = fit.fit_ptat(TEMP, 2 * ptat_current(28e3, 0, 0, 0, 1.1), 1.1)
    assert result.resistance == pytest.approx(14e3, rel=1e-7)


def test_fit_ptat_rejects_a_negative_current():
    with pytest.raises(MeasureError, match="positive"):
        fit.fit_ptat(TEMP, -ptat_current(28e3, 0, 0, 0, 1.1), 1.1)


def test_fit_ptat_rejects_a_short_or_garbled_sweep():
    with pytest.raises(MeasureError):
        fit.fit_ptat(TEMP[:3], ptat_current(28e3, 0, 0, 0, 1.1)[:3], 1.1)
    current = ptat_current(28e3, 0, 0, 0, 1.1)
    current[4] = np.nan
    with pytest.raises(MeasureError, match="non-finite"):
        fit.fit_ptat(TEMP, current, 1.1)
    with pytest.raises(MeasureError, match="increasing"):
        fit.fit_ptat(TEMP[::-1], ptat_current(28e3, 0, 0, 0, 1.1)[::-1], 1.1)


def test_ptat_parts_split_the_fitted_current():
    fitted = fit.Ptat(28e3, 4e-5, 4e-7, 2e-7, 0.0)
    ideal, leakage = fit.ptat_parts(TEMP, fitted, 1.09)
    assert ideal + leakage == pytest.approx(ptat_current(28e3, 4e-5, 4e-7, 2e-7, 1.09), rel=1e-12)
    assert leakage[-1] == pytest.approx(2e-7, rel=1e-12)


# CTAT cell

def test_resistance_at_reads_back_its_fit():
    curve = 288.3e3 * (1 + 1.84e-4 * DT + 4.2e-7 * DT**2)
    assert fit.resistance_at(TEMP, fit.fit_resistance(TEMP, curve)) == pytest.approx(curve, rel=1e-9)

def test_fit_resistance_recovers_quadratic():
    result = fit.fit_resistance(TEMP, 288.3e3 * (1 + 1.84e-4 * DT + 4.2e-7 * DT**2))
    assert result.resistance == pytest.approx(288.3e3, rel=1e-9)
    assert result.tc1 == pytest.approx(1.84e-4, rel=1e-7)
    assert result.tc2 == pytest.approx(4.2e-7, rel=1e-6)


def test_fit_trim_step_sign_and_size():
    codes = np.arange(16.0)
    rising = fit.fit_trim_step(codes, 287e3 * (1 + 7.1e-3 * (codes - 8)))
    assert rising.step == pytest.approx(7.1e-3, rel=1e-9)
    falling = fit.fit_trim_step(codes, 287e3 * (1 - 7.1e-3 * (codes - 8)))
    assert falling.step == pytest.approx(-7.1e-3, rel=1e-9)


def test_fit_trim_step_reports_a_bent_line():
    codes = np.arange(16.0)
    bent = 287e3 * (1 + 7e-3 * (codes - 8))
    bent[15] *= 1.01
    assert fit.fit_trim_step(codes, bent).residual > 3e-3


def test_fit_trim_step_rejects_unordered_codes():
    with pytest.raises(MeasureError, match="increasing"):
        fit.fit_trim_step([0.0, 2.0, 1.0], [1.0, 2.0, 3.0])


def vbe_curve(vg0, vbe0, eta, ratio=1.0):
    x = KELVIN / fit.T_REF
    return vg0 - (vg0 - vbe0) * x - eta * VT * np.log(x) + VT * np.log(ratio)


def test_fit_vbe_recovers_bandgap_parameters():
    ratio = 1 + 0.07 * fit.leakage_shape(TEMP, 1.09)
    result = fit.fit_vbe(TEMP, vbe_curve(0.9774, 0.5939, 3.34, ratio), ratio)
    assert result.vg0 == pytest.approx(0.9774, abs=1e-9)
    assert result.vbe0 == pytest.approx(0.5939, abs=1e-9)
    assert result.eta == pytest.approx(3.34, abs=1e-7)


def test_fit_vbe_counts_the_bias_ratio_with_its_sign():
    ratio = 1 + 0.07 * fit.leakage_shape(TEMP, 1.09)
    ignored = fit.fit_vbe(TEMP, vbe_curve(0.9774, 0.5939, 3.34, ratio), 1.0)
    inverted = fit.fit_vbe(TEMP, vbe_curve(0.9774, 0.5939, 3.34, ratio), 1 / ratio)
    assert ignored.residual > 1e-4
    assert inverted.residual > ignored.residual


def test_fit_offset_recovers_polynomial():
    result = fit.fit_offset(TEMP, 0.46e-3 + 5e-6 * DT + 1.3e-8 * DT**2)
    assert result.vos0 == pytest.approx(0.46e-3, rel=1e-9)
    assert result.vos1 == pytest.approx(5e-6, rel=1e-9)
    assert result.vos2 == pytest.approx(1.3e-8, rel=1e-6)


# bridge

def test_gain_mean_and_largest_departure_in_both_orders():
    ratio = np.array([10.0, 10.001, 9.997, 10.002])
    for values in (ratio, ratio[::-1]):
        result = fit.gain(values)
        assert result.gain == pytest.approx(10.0, abs=1e-12)
        assert result.spread == pytest.approx(0.003, abs=1e-12)


def test_gain_of_a_reversed_mirror_raises():
    with pytest.raises(MeasureError, match="not positive"):
        fit.gain([-10.0, -10.0])


def record(unit, outp, outn):
    return {"i(vip)": np.full(3, unit), "i(vop)": np.full(3, outp), "i(von)": np.full(3, outn)}


def test_bridge_parameters_split_sources_and_sinks():
    bench = load_bench()
    unit = bench.IREF
    source = record(unit, 10.0 * unit, 9.9 * unit)
    net = record(unit, (10.0 - 10.2) * unit, (9.9 - 9.7) * unit)
    high = record(unit, (10.0 - 10.2) * unit - 1e-10, (9.9 - 9.7) * unit - 3e-10)
    gains, conductance = bench.bridge_parameters(net, high, source)
    assert gains["gain_outp_ptat"].gain == pytest.approx(10.0)
    assert gains["gain_outp_ctat"].gain == pytest.approx(10.2)
    assert gains["gain_outn_ctat"].gain == pytest.approx(9.9)
    assert gains["gain_outn_ptat"].gain == pytest.approx(9.7)
    assert conductance["g_outp"] == pytest.approx(1e-9)
    assert conductance["g_outn"] == pytest.approx(3e-9)


def test_bridge_parameters_need_the_bench_current_in_the_masters():
    bench = load_bench()
    unit = bench.IREF / 2
    run = record(unit, 10 * unit, 10 * unit)
    with pytest.raises(RuleViolation, match="do not share"):
        bench.bridge_parameters(run, run, run)


# reading and comparison

def test_reading_is_null_plus_current_over_the_nominal_slope():
    assert fit.reading_c([0.0, 118e-9, -236e-9]) == pytest.approx([50.0, 51.0, 48.0])


def test_reading_error_worst_in_both_orders_and_signs():
    circuit = 118e-9 * (TEMP - 50)
    for index, bump in ((0, 0.3), (-1, 0.3), (0, -0.3), (-1, -0.3)):
        model = circuit.copy()
        model[index] += bump * 118e-9
        model[len(TEMP) // 2] += 0.1 * 118e-9
        result = fit.reading_error(TEMP, model, TEMP, circuit)
        assert result.error_c == pytest.approx(0.3, rel=1e-9)
        assert result.at_c == TEMP[index]
        assert result.signed_c == pytest.approx(bump, rel=1e-9)


def test_reading_error_of_a_reversed_slope_is_large():
    circuit = 118e-9 * (TEMP - 50)
    assert fit.reading_error(TEMP, circuit, TEMP, -circuit).error_c == pytest.approx(200.0)


def test_reading_error_needs_the_same_sweep():
    circuit = 118e-9 * (TEMP - 50)
    with pytest.raises(MeasureError, match="same temperatures"):
        fit.reading_error(TEMP, circuit, TEMP + 1, circuit)
    with pytest.raises(MeasureError, match="same temperatures"):
        fit.reading_error(TEMP[:-1], circuit[:-1], TEMP, circuit)


def test_reading_error_rejects_garbled_input():
    circuit = 118e-9 * (TEMP - 50)
    broken = circuit.copy()
    broken[3] = np.inf
    with pytest.raises(MeasureError):
        fit.reading_error(TEMP, broken, TEMP, circuit)
    with pytest.raises(MeasureError):
        fit.reading_error(TEMP, "idiff", TEMP, circuit)
    with pytest.raises(MeasureError):
        fit.reading_error(TEMP, None, TEMP, circuit)


# the bench itself

def test_bench_outside_signoff_fails():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment["PYTHONPATH"] = str(ROOT)
    result = subprocess.run([sys.executable, str(ROOT / "bench" / "model.py")], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "SIGNOFF_DIR" in result.stderr
    assert " = " not in result.stdout


def test_bench_with_a_missing_netlist_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n", encoding="ascii")
    environment = dict(os.environ, PYTHONPATH=str(ROOT), SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="3.3",
                       SIGNOFF_TEMP="27", SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(tmp_path / "cells.spice"))
    result = subprocess.run([sys.executable, str(ROOT / "bench" / "model.py")], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "SIGNOFF_NETLIST" in result.stderr


def test_swept_record_with_a_short_sweep_fails(tmp_path):
    bench = load_bench()
    (tmp_path / "short.dat").write_text(" temp-sweep  idiff\n -40 1e-6\n -35 2e-6\n", encoding="ascii")
    with pytest.raises(MeasureError, match="not the 39 expected"):
        bench.swept(tmp_path, "short.dat", bench.SWEEP)
    with pytest.raises(MeasureError, match="no such file"):
        bench.swept(tmp_path, "missing.dat", bench.SWEEP)
