# ------------------------------------------------------------------
# fit.py  Single-pole fit to a measured response
# ------------------------------------------------------------------
import numpy as np


class FitError(ValueError):
    """A response that can't give a single-pole fit."""


def single_pole(frequency, response):
    """Fit H(f) = K / (1 + j f / fp) by least squares on 1/H.

    1/H = 1/K + j f / (K fp) is linear in f, so both coefficients come
    from one complex least-squares solve. Returns (K, fp, fc, residual),
    where fc = |K| fp is the characteristic frequency and residual is
    the rms error of the fit relative to |H|.
    """
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    if frequency.shape != response.shape or frequency.size < 3:
        raise FitError("record too short or mismatched")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise FitError("frequencies must be positive and increasing")
    if not np.all(np.isfinite(response)) or np.any(response == 0):
        raise FitError("response has zero or non-finite points")

    inverse = 1.0 / response
    basis = np.column_stack([np.ones_like(frequency), 1j * frequency])
    (offset, slope), *_ = np.linalg.lstsq(basis, inverse, rcond=None)
    if abs(offset) == 0 or abs(slope) == 0:
        raise FitError("fit has no pole")

    gain = 1.0 / offset
    pole = abs(offset / slope)
    model = gain / (1 + 1j * frequency / pole)
    residual = float(np.sqrt(np.mean(np.abs(model - response) ** 2 / np.abs(response) ** 2)))
    return gain, pole, abs(gain) * pole, residual
