# ------------------------------------------------------------------
# loopgain.py  Phase margin of a return ratio
# ------------------------------------------------------------------
import numpy as np


class LoopError(ValueError):
    """A return ratio that gives no phase margin."""


def double_injection(voltage_ratio, current_ratio):
    """Return ratio from Middlebrook's voltage and current injections.

    voltage_ratio is -v_y / v_x with a series voltage injected, and
    current_ratio is i_y / i_x with a shunt current injected, where x is
    the forward (gate) side of the break and y the return side.
    """
    tv = np.asarray(voltage_ratio, dtype=complex)
    ti = np.asarray(current_ratio, dtype=complex)
    if tv.shape != ti.shape:
        raise LoopError("injection records differ in length")
    return (tv * ti - 1.0) / (tv + ti + 2.0)


def unity_crossing(frequency, ratio, anchor_decades=1.0):
    """Frequency and phase (degrees) where |ratio| last falls through 1.

    The phase is unwrapped and then placed so that, `anchor_decades`
    below the crossing, it lies between -180 and 0 degrees. The loop
    around the lossy integrator is not minimum-phase: with its OTA
    opened, the second integrator closes a positive loop through RQ, so
    the ratio is negative at DC and no anchor at DC would do. The
    anchor must show negative feedback with a gain above 1.
    """
    frequency = np.asarray(frequency, dtype=float)
    ratio = np.asarray(ratio, dtype=complex)
    if frequency.shape != ratio.shape or frequency.size < 3:
        raise LoopError("record too short or mismatched")
    if np.any(np.diff(frequency) <= 0):
        raise LoopError("frequencies not increasing")

    magnitude = np.abs(ratio)
    falls = np.nonzero((magnitude[:-1] > 1) & (magnitude[1:] <= 1))[0]
    if falls.size == 0:
        raise LoopError("loop gain never falls through 1")
    index = falls[-1] + 1
    log_f = np.log10(frequency[index - 1:index + 1])
    log_m = np.log10(magnitude[index - 1:index + 1])
    share = (0 - log_m[0]) / (log_m[1] - log_m[0])
    at = 10 ** (log_f[0] + share * (log_f[1] - log_f[0]))

    phase = np.degrees(np.unwrap(np.angle(ratio)))
    anchor = at / 10 ** anchor_decades
    if anchor < frequency[0]:
        raise LoopError("record starts too close to the crossing")
    anchor_phase = np.interp(np.log10(anchor), np.log10(frequency), phase)
    anchor_gain = 10 ** np.interp(np.log10(anchor), np.log10(frequency), np.log10(magnitude))
    shift = 360.0 * np.floor((anchor_phase + 180.0) / 360.0)
    phase -= shift
    anchor_phase -= shift
    if not -180.0 < anchor_phase < 0.0 or anchor_gain <= 1.0:
        raise LoopError("no negative feedback below the crossing")

    angle = phase[index - 1] + share * (phase[index] - phase[index - 1])
    return at, angle


def phase_margin(frequency, ratio):
    """Phase margin in degrees of a negative-feedback return ratio."""
    _, angle = unity_crossing(frequency, ratio)
    return 180.0 + angle
