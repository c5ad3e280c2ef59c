# ------------------------------------------------------------------
# test_settle.py  Edges and settling on known records
# ------------------------------------------------------------------
import numpy as np
import pytest

from haylet import settle


def test_rising_and_falling_edges_differ():
    time = np.linspace(0, 10e-6, 1001)
    values = np.where((time > 2e-6) & (time < 6e-6), 1.8, 0.0)
    rising = settle.crossing(time, values, 0.9, rising=True)
    falling = settle.crossing(time, values, 0.9, rising=False)
    assert rising == pytest.approx(2e-6, abs=2e-8)
    assert falling == pytest.approx(6e-6, abs=2e-8)


def test_crossing_after_a_time():
    time = np.linspace(0, 10e-6, 1001)
    values = 0.9 + np.sin(2 * np.pi * 0.5e6 * time)
    first = settle.crossing(time, values, 0.9, rising=True, after=1e-6)
    assert first == pytest.approx(2e-6, abs=2e-8)


def test_missing_edge_fails():
    time = np.linspace(0, 1, 11)
    with pytest.raises(settle.SettleError):
        settle.crossing(time, np.zeros(11), 0.9, rising=True)


def test_exponential_settling_time():
    tau = 10e-6
    time = np.linspace(0, 200e-6, 20001)
    values = 0.5 * (1 - np.exp(-time / tau))
    expected = tau * np.log(0.5 / 10e-3)
    assert settle.settled_at(time, values, 10e-3, final=0.5) == pytest.approx(expected, abs=2e-8)


def test_settling_counts_the_last_excursion():
    time = np.linspace(0, 100e-6, 10001)
    values = np.zeros_like(time)
    values[(time > 10e-6) & (time < 11e-6)] = 0.02
    values[(time > 40e-6) & (time < 41e-6)] = -0.02
    assert settle.settled_at(time, values, 10e-3) == pytest.approx(41e-6, abs=2e-8)


def test_final_from_a_hold_window():
    time = np.linspace(0, 100e-6, 10001)
    ripple = np.where(np.arange(time.size) % 2 == 0, 0.008, -0.008)
    values = np.where(time < 50e-6, 0.0, 0.3 + ripple)
    assert values[-1] == pytest.approx(0.308)
    assert settle.settled_at(time, values, 10e-3, hold=20e-6) == pytest.approx(50e-6, abs=2e-8)
    assert settle.settled_at(time, values, 10e-3) > 99e-6


def test_record_ending_outside_fails():
    time = np.linspace(0, 1, 11)
    values = np.zeros(11)
    values[-1] = 1.0
    with pytest.raises(settle.SettleError):
        settle.settled_at(time, values, 0.1, final=0.0)


# ------------------------------------------------------------------
# Windows and departures
# ------------------------------------------------------------------
def test_farthest_and_closest_in_a_window():
    time = np.linspace(0, 10e-6, 1001)
    values = np.where(time < 5e-6, -3e-3, 1e-3) + np.where(time > 9e-6, 0.5, 0.0)
    assert settle.farthest(time, values, 1e-6, 8e-6) == pytest.approx(3e-3)
    assert settle.closest(time, values, 1e-6, 8e-6) == pytest.approx(1e-3)


def test_empty_window_fails():
    time = np.linspace(0, 10e-6, 11)
    with pytest.raises(settle.SettleError):
        settle.farthest(time, np.zeros(11), 3.1e-6, 3.2e-6)


def test_departure_either_direction():
    time = np.linspace(0, 10e-6, 1001)
    falling = np.where(time < 4e-6, 1.15, 1.15 - 0.01e6 * (time - 4e-6))
    rising = np.where(time < 4e-6, 0.65, 0.65 + 0.02e6 * (time - 4e-6))
    assert settle.departure(time, falling, 2e-6, 0.01) == pytest.approx(5e-6, abs=1e-9)
    assert settle.departure(time, rising, 2e-6, 0.01) == pytest.approx(4.5e-6, abs=1e-9)


def test_record_that_never_departs_fails():
    time = np.linspace(0, 10e-6, 101)
    with pytest.raises(settle.SettleError):
        settle.departure(time, np.full(101, 0.9), 2e-6, 0.01)
