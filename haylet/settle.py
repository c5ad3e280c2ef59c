# ------------------------------------------------------------------
# settle.py  Settling and edge times
# ------------------------------------------------------------------
import numpy as np


class SettleError(ValueError):
    """A record that can't give the asked time."""


def _arrays(time, values):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.shape != values.shape or time.size < 2:
        raise SettleError("record too short or mismatched")
    return time, values


def _crossings(time, values, level, rising):
    time, values = _arrays(time, values)
    above = values > level
    if rising:
        edges = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        edges = np.nonzero(above[:-1] & ~above[1:])[0]
    at = [time[index] + (level - values[index]) * (time[index + 1] - time[index])
          / (values[index + 1] - values[index]) for index in edges]
    return at


def crossing(time, values, level, rising, after=None):
    """First time the record crosses level in the given direction."""
    for at in _crossings(time, values, level, rising):
        if after is None or at >= after:
            return at
    direction = "rising" if rising else "falling"
    raise SettleError(f"no {direction} crossing of {level}")


def last_crossing(time, values, level, rising):
    """Last time the record crosses level in the given direction."""
    found = _crossings(time, values, level, rising)
    if not found:
        direction = "rising" if rising else "falling"
        raise SettleError(f"no {direction} crossing of {level}")
    return found[-1]


def settled_at(time, values, band, final=None, hold=None):
    """Time after which the record stays within band of its final value.

    The final value is the mean of the last `hold` seconds (default: the
    last sample). The record must end inside its window.
    """
    time, values = _arrays(time, values)
    if band <= 0:
        raise SettleError("band must be positive")
    if final is None:
        if hold is None:
            final = values[-1]
        else:
            final = float(np.mean(values[time >= time[-1] - hold]))

    outside = np.nonzero(np.abs(values - final) > band)[0]
    if outside.size == 0:
        return time[0]
    last = outside[-1]
    if last == values.size - 1:
        raise SettleError("record ends outside the band")
    return time[last + 1]


def _window(time, values, start, stop):
    time, values = _arrays(time, values)
    if stop <= start:
        raise SettleError("window is empty")
    inside = (time >= start) & (time <= stop)
    if not np.any(inside):
        raise SettleError(f"no sample between {start} and {stop}")
    return values[inside]


def farthest(time, values, start, stop):
    """Largest magnitude of the record within the window."""
    return float(np.max(np.abs(_window(time, values, start, stop))))


def closest(time, values, start, stop):
    """Smallest magnitude of the record within the window."""
    return float(np.min(np.abs(_window(time, values, start, stop))))


def departure(time, values, start, band):
    """First time after start that the record leaves band of its value at start."""
    time, values = _arrays(time, values)
    if band <= 0:
        raise SettleError("band must be positive")
    held = float(np.interp(start, time, values))
    offset = np.abs(values - held) - band
    return crossing(time, offset, 0.0, rising=True, after=start)
