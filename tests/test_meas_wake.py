"""meas.wake: the model's wake-up drawn and fitted back."""
import numpy as np
import pytest

from meas import MeasureError
from meas.wake import fit_wake, wake_response

T = np.arange(0, 20e-6, 10e-9)
START = 1e-6
LOAD = 100e-9


def test_response_is_zero_in_the_dead_time_and_peaks_one_tau_later():
    since = np.arange(0, 10e-6, 1e-9)
    y = wake_response(since, 0.0, 0.5e-6, 0.6e-6, 100e-6, 1e-12)
    assert np.all(y[since < 0.49e-6] == 0)
    assert since[np.argmax(y)] == pytest.approx(1.1e-6, abs=5e-9)
    assert y.max() == pytest.approx(100e-6 / np.e, rel=1e-3)


def test_response_settles_to_the_final_value():
    y = wake_response(np.array([30e-6]), -2.7e-6, 0.5e-6, 0.6e-6, 100e-6, LOAD)
    assert y[0] == pytest.approx(-2.7e-6, rel=1e-6)


@pytest.mark.parametrize("dead, tau, kick", [(0.67e-6, 0.59e-6, 187e-6), (0.3e-6, 1.2e-6, 40e-6)])
def test_fit_recovers_the_parameters(dead, tau, kick):
    idiff = np.where(T >= START, wake_response(T - START, -2.7e-6, dead, tau, kick, LOAD), 0.0)
    fit = fit_wake(T, idiff, START, -2.7e-6, LOAD)
    assert fit.dead == pytest.approx(dead, rel=0.01)
    assert fit.tau == pytest.approx(tau, rel=0.01)
    assert fit.kick == pytest.approx(kick, rel=0.01)
    assert fit.worst < 0.01 * kick


def test_fit_refuses_a_record_without_a_kick():
    idiff = np.where(T >= START, -2.7e-6 * (1 - np.exp(-(T - START) / 1e-6)), 0.0)
    with pytest.raises(MeasureError):
        fit_wake(T, idiff, START, 0.0, LOAD)


def test_fit_refuses_garbled_input():
    idiff = np.where(T >= START, wake_response(T - START, 0.0, 0.5e-6, 0.6e-6, 1e-4, LOAD), 0.0)
    with pytest.raises(MeasureError):
        fit_wake(T, idiff[:-1], START, 0.0, LOAD)
    with pytest.raises(MeasureError):
        fit_wake(T, np.where(T > 5e-6, np.nan, idiff), START, 0.0, LOAD)
    with pytest.raises(MeasureError):
        fit_wake(T, idiff, 30e-6, 0.0, LOAD)
    with pytest.raises(MeasureError):
        fit_wake(T[::-1], idiff, START, 0.0, LOAD)
    with pytest.raises(MeasureError):
        wake_response(T, 0.0, 0.5e-6, -1e-6, 1e-4, LOAD)
