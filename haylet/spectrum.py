# ------------------------------------------------------------------
# spectrum.py  Tone amplitude and harmonic distortion
# ------------------------------------------------------------------
import numpy as np


class SpectrumError(ValueError):
    """A record that can't give the asked figure."""


def _coherent_window(time, values, frequency, periods):
    """Uniform samples of the last whole periods of the record."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.shape != values.shape or time.size < 16:
        raise SpectrumError("record too short or mismatched")
    if frequency <= 0 or periods < 1:
        raise SpectrumError("frequency and periods must be positive")

    step = np.median(np.diff(time))
    if np.max(np.abs(np.diff(time) - step)) > 1e-6 * step:
        raise SpectrumError("samples are not uniform")

    span = periods / frequency
    count = int(round(span / step))
    if abs(count * step - span) > 1e-6 * span:
        raise SpectrumError("window is not a whole number of samples")
    if count > values.size:
        raise SpectrumError(f"record holds {values.size} samples, window needs {count}")
    return values[-count:]


def tone_amplitude(time, values, frequency, periods=1):
    """Peak amplitude of one tone from a coherent DFT of the last periods."""
    window = _coherent_window(time, values, frequency, periods)
    spectrum = np.fft.rfft(window)
    return 2.0 * abs(spectrum[periods]) / window.size


def thd_db(time, values, frequency, periods=1, harmonics=9):
    """Total harmonic distortion, harmonics 2 to `harmonics`, in dB."""
    window = _coherent_window(time, values, frequency, periods)
    spectrum = np.abs(np.fft.rfft(window)) * 2.0 / window.size
    bins = [periods * order for order in range(1, harmonics + 1)]
    if bins[-1] >= spectrum.size:
        raise SpectrumError("sampling too coarse for the harmonics asked")

    fundamental = spectrum[bins[0]]
    if fundamental <= 0:
        raise SpectrumError("no fundamental")
    distortion = np.sqrt(np.sum(spectrum[bins[1:]] ** 2))
    return 20.0 * np.log10(max(distortion, 1e-30) / fundamental)
