"""meas.ripple: band peak, magnitude at one frequency, tone amplitude."""

import numpy as np
import pytest

import meas

FREQ = np.logspace(3, 7, 81)


def resonance(peak_hz, height):
    """A narrow bump of the given height at peak_hz, with a phase of its own."""
    return height * np.exp(-((np.log10(FREQ / peak_hz) / 0.1) ** 2)) * np.exp(1j * np.log10(FREQ))


@pytest.mark.parametrize("first, second", [(2e-6, 0.7e-6), (0.7e-6, 2e-6)])
def test_peak_magnitude_picks_the_larger_peak(first, second):
    response = resonance(1e4, first) + resonance(1e6, second)
    magnitude, where = meas.peak_magnitude(FREQ, response, 1e3, 1e7)
    assert magnitude == pytest.approx(max(first, second), rel=1e-6)
    assert where == pytest.approx(1e4 if first > second else 1e6, rel=1e-6)


def test_peak_magnitude_keeps_to_its_band():
    response = resonance(1e4, 5e-6) + resonance(1e6, 1e-6)
    magnitude, where = meas.peak_magnitude(FREQ, response, 1e5, 1e7)
    assert where == pytest.approx(1e6, rel=1e-6)
    assert magnitude == pytest.approx(1e-6, rel=1e-6)


def test_magnitude_at_interpolates_in_log_frequency():
    response = 2e-6 * FREQ / 1e5 + 0j
    assert meas.magnitude_at(FREQ, response, 1e5) == pytest.approx(2e-6, rel=1e-9)


@pytest.mark.parametrize("amplitude, phase", [(2e-3, 0.4), (1e-3, -2.0)])
def test_tone_amplitude_known_answer(amplitude, phase):
    t = np.linspace(0, 60e-6, 3001)
    y = 0.3 + amplitude * np.sin(2 * np.pi * 1e5 * t + phase) + 1.5e-3 * np.sin(2 * np.pi * 3e5 * t)
    assert meas.tone_amplitude(t, y, 1e5, 5) == pytest.approx(amplitude, rel=1e-3)


@pytest.mark.parametrize("call", [
    lambda: meas.peak_magnitude(FREQ, resonance(1e4, 1e-6), 1e2, 1e7),
    lambda: meas.peak_magnitude(FREQ, resonance(1e4, 1e-6), 1e6, 1e5),
    lambda: meas.peak_magnitude(FREQ[:-1], resonance(1e4, 1e-6), 1e3, 1e6),
    lambda: meas.magnitude_at(FREQ, resonance(1e4, 1e-6), 2e7),
    lambda: meas.tone_amplitude(np.linspace(0, 20e-6, 100), np.zeros(100), 1e5, 5),
    lambda: meas.tone_amplitude(np.linspace(0, 60e-6, 100), np.full(100, np.nan), 1e5, 5),
    lambda: meas.tone_amplitude(np.linspace(0, 60e-6, 100), "ripple", 1e5, 5),
    lambda: meas.tone_amplitude(np.linspace(0, 60e-6, 100), np.zeros(100), 1e5, 2.5),
    lambda: meas.tone_amplitude(np.linspace(0, 60e-6, 100), np.zeros(100), -1e5, 5),
])
def test_bad_input_fails(call):
    with pytest.raises(meas.MeasureError):
        call()
