# ------------------------------------------------------------------
# test_fit.py  Single-pole fit on known responses
# ------------------------------------------------------------------
import numpy as np
import pytest

from haylet import fit


def test_inverting_lossy_integrator():
    frequency = np.logspace(2, 5, 61)
    response = -0.7 / (1 + 1j * frequency / 13.4e3)
    gain, pole, fc, residual = fit.single_pole(frequency, response)
    assert gain.real == pytest.approx(-0.7, rel=1e-9)
    assert pole == pytest.approx(13.4e3, rel=1e-9)
    assert fc == pytest.approx(9.38e3, rel=1e-9)
    assert residual < 1e-9


def test_far_second_pole_moves_little():
    frequency = np.logspace(2, 5, 61)
    response = 0.7 / ((1 + 1j * frequency / 13.4e3) * (1 + 1j * frequency / 3e6))
    _, _, fc, residual = fit.single_pole(frequency, response)
    assert fc == pytest.approx(9.38e3, rel=0.01)
    assert residual < 0.05


def test_gain_halved_halves_fc():
    frequency = np.logspace(2, 5, 61)
    _, _, full, _ = fit.single_pole(frequency, 0.7 / (1 + 1j * frequency / 13.4e3))
    _, _, half, _ = fit.single_pole(frequency, 0.35 / (1 + 1j * frequency / 13.4e3))
    assert half == pytest.approx(full / 2, rel=1e-6)


@pytest.mark.parametrize("response", [np.array([1.0, np.nan, 0.5]), np.array([1.0, 0.0, 0.5]),
                                      np.array([1.0, 0.5])])
def test_garbled_response_fails(response):
    with pytest.raises(fit.FitError):
        fit.single_pole(np.array([1e2, 1e3, 1e4])[:response.size], response)
