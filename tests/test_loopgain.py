# ------------------------------------------------------------------
# test_loopgain.py  Phase margin of known return ratios
# ------------------------------------------------------------------
import numpy as np
import pytest

from haylet import loopgain


def two_pole(frequency, gain, first, second):
    s = 1j * frequency
    return gain / ((1 + s / first) * (1 + s / second))


def test_single_pole_margin_is_ninety():
    frequency = np.logspace(0, 9, 901)
    ratio = two_pole(frequency, 1e4, 100.0, 1e12)
    at, _ = loopgain.unity_crossing(frequency, ratio)
    assert at == pytest.approx(1e6, rel=0.01)
    assert loopgain.phase_margin(frequency, ratio) == pytest.approx(90.0, abs=0.5)


def test_second_pole_at_crossing_gives_52_degrees():
    frequency = np.logspace(0, 9, 1801)
    ratio = two_pole(frequency, 1e4, 100.0, 1e6)
    unity = np.sqrt((np.sqrt(5) - 1) / 2) * 1e6
    expected = 180 - 90 - np.degrees(np.arctan(unity / 1e6))
    assert loopgain.phase_margin(frequency, ratio) == pytest.approx(expected, abs=0.5)


def test_margin_orders_poles_both_ways():
    frequency = np.logspace(0, 9, 901)
    wide = loopgain.phase_margin(frequency, two_pole(frequency, 1e4, 100.0, 1e7))
    narrow = loopgain.phase_margin(frequency, two_pole(frequency, 1e4, 100.0, 3e5))
    assert wide > narrow + 20


def test_positive_feedback_fails():
    frequency = np.logspace(0, 9, 901)
    with pytest.raises(loopgain.LoopError):
        loopgain.phase_margin(frequency, -two_pole(frequency, 1e4, 100.0, 1e7))


def test_right_half_plane_pole_at_low_frequency():
    # Negative at DC from a slow right-half-plane pole, then like an
    # integrator that crosses unity near 100 kHz, with a pole at 300 kHz.
    frequency = np.logspace(0, 9, 1801)
    s = 1j * frequency
    ratio = -1e4 / (1 - s / 10.0) / (1 + s / 3e5)
    unity = 3e5 * np.sqrt((np.sqrt(1 + 4 * (1e5 / 3e5) ** 2) - 1) / 2)
    expected = 180 - 90 - np.degrees(np.arctan(unity / 3e5))
    assert loopgain.phase_margin(frequency, ratio) == pytest.approx(expected, abs=0.5)


def test_phase_past_minus_180_reads_negative():
    frequency = np.logspace(0, 9, 1801)
    s = 1j * frequency
    ratio = 1e4 / ((1 + s / 100.0) * (1 + s / 3e5) * (1 + s / 3e5))
    assert loopgain.phase_margin(frequency, ratio) < 0


def test_gain_below_one_fails():
    frequency = np.logspace(0, 9, 901)
    with pytest.raises(loopgain.LoopError):
        loopgain.phase_margin(frequency, two_pole(frequency, 0.5, 100.0, 1e7))


def test_garbled_record_fails():
    with pytest.raises(loopgain.LoopError):
        loopgain.phase_margin(np.array([1.0, 1.0, 2.0]), np.array([10, 5, 0.1], dtype=complex))


def test_double_injection_recovers_a_loaded_loop():
    # Forward gain A from x, return source impedance Zy, gate load Zx.
    frequency = np.logspace(0, 9, 901)
    gain = two_pole(frequency, 1e4, 100.0, 1e7)
    z_gate = 1.0 / (1j * 2 * np.pi * frequency * 1e-12)
    z_back = np.full_like(z_gate, 20e3)
    voltage_ratio = gain + z_back / z_gate
    current_ratio = (1 + gain) * z_gate / z_back
    expected = gain * z_gate / (z_gate + z_back)
    ratio = loopgain.double_injection(voltage_ratio, current_ratio)
    assert np.allclose(ratio, expected, rtol=1e-9)
    assert loopgain.phase_margin(frequency, ratio) < loopgain.phase_margin(frequency, voltage_ratio)


def test_double_injection_with_an_open_gate_is_the_voltage_ratio():
    frequency = np.logspace(0, 9, 901)
    voltage_ratio = two_pole(frequency, 1e4, 100.0, 1e7)
    ratio = loopgain.double_injection(voltage_ratio, np.full_like(voltage_ratio, 1e12))
    assert np.allclose(ratio, voltage_ratio, rtol=1e-6)


def test_double_injection_needs_equal_records():
    with pytest.raises(loopgain.LoopError):
        loopgain.double_injection(np.ones(3), np.ones(4))
