# ------------------------------------------------------------------
# test_spectrum.py  Tone amplitude and THD on known signals
# ------------------------------------------------------------------
import numpy as np
import pytest

from haylet import spectrum


def record(step=1e-6, periods=2, frequency=1e3, extra=0.0):
    count = int(round(periods / frequency / step))
    time = np.arange(count + int(extra / step)) * step
    return time


def test_amplitude_of_known_tone():
    time = record()
    values = 0.37 * np.sin(2 * np.pi * 1e3 * time) + 0.9
    assert spectrum.tone_amplitude(time, values, 1e3, periods=2) == pytest.approx(0.37, rel=1e-9)


def test_amplitude_separates_two_tones():
    time = record()
    values = 0.2 * np.sin(2 * np.pi * 1e3 * time) + 0.05 * np.cos(2 * np.pi * 40e3 * time)
    assert spectrum.tone_amplitude(time, values, 40e3, periods=80) == pytest.approx(0.05, rel=1e-9)
    assert spectrum.tone_amplitude(time, values, 1e3, periods=2) == pytest.approx(0.2, rel=1e-9)


def test_thd_of_known_harmonics():
    time = record()
    fundamental = np.sin(2 * np.pi * 1e3 * time)
    values = fundamental + 1e-3 * np.sin(2 * np.pi * 2e3 * time) + 1e-3 * np.sin(2 * np.pi * 3e3 * time)
    expected = 20 * np.log10(np.sqrt(2) * 1e-3)
    assert spectrum.thd_db(time, values, 1e3, periods=2) == pytest.approx(expected, abs=0.01)


def test_thd_grows_with_distortion():
    time = record()
    base = np.sin(2 * np.pi * 1e3 * time)
    small = spectrum.thd_db(time, base + 1e-4 * np.sin(2 * np.pi * 3e3 * time), 1e3, periods=2)
    large = spectrum.thd_db(time, base + 2e-4 * np.sin(2 * np.pi * 3e3 * time), 1e3, periods=2)
    assert large - small == pytest.approx(20 * np.log10(2), abs=0.01)


def test_window_uses_last_periods():
    time = record(extra=0.5e-3)
    values = np.where(time < 0.5e-3, 5.0, 0.0) + 0.1 * np.sin(2 * np.pi * 1e3 * time)
    assert spectrum.tone_amplitude(time, values, 1e3, periods=2) == pytest.approx(0.1, rel=1e-9)


def test_non_uniform_samples_fail():
    time = record()
    time[5] += 1e-7
    with pytest.raises(spectrum.SpectrumError):
        spectrum.thd_db(time, np.sin(time), 1e3, periods=2)


def test_short_record_fails():
    time = record(periods=1)
    with pytest.raises(spectrum.SpectrumError):
        spectrum.tone_amplitude(time, np.sin(2 * np.pi * 1e3 * time), 1e3, periods=2)


def test_silent_record_fails():
    time = record()
    with pytest.raises(spectrum.SpectrumError):
        spectrum.thd_db(time, np.zeros_like(time), 1e3, periods=2)
