# ------------------------------------------------------------------
# plotdata.py  Curves and marks for the datasheet plots
# ------------------------------------------------------------------
import csv
import math
import pathlib
import re

import numpy as np

from haylet import settle, waveform

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
RUNS = pathlib.Path("build/signoff")
WINDOW_V = 10e-3
THD_COLUMNS = ["corner", "sel_5k", "frequency_hz", "amplitude_vpp", "thd_db", "status"]
FIGURE_LINE = re.compile(r"^([A-Za-z_]\w*) = (\S+)\s*$")


class PlotDataError(ValueError):
    """A run folder, file or column that a plot needs and can't have."""


# ------------------------------------------------------------------
# Run folders and printed figures
# ------------------------------------------------------------------
def run_folder(bench, corner, runs=RUNS, config="haylet", case=""):
    """Folder of one `signoff sim` run of a bench at a corner.

    case names the run's parameters as signoff writes them into the
    folder's name, such as sel_5k_1.
    """
    name = f"{corner}_{case}" if case else corner
    folder = pathlib.Path(runs) / f"{config}.sim.{bench}" / "spec" / bench / name
    if not folder.is_dir():
        raise PlotDataError(f"{folder}: no run folder, so `signoff sim signoff/{config}.toml "
                            f"{bench}` has not run at {corner}" + (f" with {case}" if case else ""))
    return folder


def read_figures(path):
    """Figures printed as `name = number` in a run or post log."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise PlotDataError(f"{path}: no such file")
    figures = {}
    for line in path.read_text().splitlines():
        match = FIGURE_LINE.match(line.strip())
        if not match:
            continue
        try:
            figures[match.group(1)] = float(match.group(2))
        except ValueError:
            continue
    return figures


def figure(figures, name, path):
    if name not in figures or not math.isfinite(figures[name]):
        raise PlotDataError(f"{path}: no figure {name}")
    return figures[name]


def _read(path, names):
    try:
        return waveform.read_wrdata(path, names)
    except waveform.WaveformError as error:
        raise PlotDataError(str(error)) from None


# ------------------------------------------------------------------
# Magnitude response
# ------------------------------------------------------------------
def read_response(path):
    """Frequency in Hz and differential magnitude in dB from ac.dat."""
    record = _read(path, ["h_re", "h_im"])
    magnitude = np.hypot(record["h_re"], record["h_im"])
    if np.any(magnitude <= 0):
        raise PlotDataError(f"{path}: zero magnitude")
    return record["time"], 20.0 * np.log10(magnitude)


def _interp_log(frequency, values, at):
    if not frequency[0] <= at <= frequency[-1]:
        raise PlotDataError(f"{at:g} Hz lies outside {frequency[0]:g} to {frequency[-1]:g} Hz")
    return float(np.interp(math.log10(at), np.log10(frequency), values))


def f3db(frequency, gain_db, reference_hz=100.0):
    """First frequency where the gain falls 3 dB under its value at reference_hz."""
    frequency = np.asarray(frequency, dtype=float)
    gain_db = np.asarray(gain_db, dtype=float)
    relative = gain_db - _interp_log(frequency, gain_db, reference_hz)
    start = int(np.searchsorted(frequency, reference_hz))
    for index in range(max(start, 1), frequency.size):
        before, after = relative[index - 1], relative[index]
        if before > -3.0 >= after:
            fraction = (-3.0 - before) / (after - before)
            low, high = np.log10(frequency[index - 1]), np.log10(frequency[index])
            return float(10.0 ** (low + fraction * (high - low)))
    raise PlotDataError("the response never falls 3 dB")


# ------------------------------------------------------------------
# Output noise
# ------------------------------------------------------------------
def read_noise(path):
    """Frequency in Hz and output noise density in V/sqrt(Hz) from noise.dat."""
    record = _read(path, ["density"])
    if np.any(record["density"] <= 0):
        raise PlotDataError(f"{path}: density not positive")
    return record["time"], record["density"]


def density_at(frequency, density, at_hz):
    """Density at one frequency, interpolated on log-log axes."""
    return 10.0 ** _interp_log(np.asarray(frequency), np.log10(density), at_hz)


def integrated_rms(frequency, density):
    """Root of the integrated power over the whole record."""
    power = np.asarray(density, dtype=float) ** 2
    return math.sqrt(float(np.trapezoid(power, np.asarray(frequency, dtype=float))))


# ------------------------------------------------------------------
# Wake-up
# ------------------------------------------------------------------
def read_wakeup(folder):
    """Wake-up record with its events, times counted from the release of pd.

    The clamp comes from clamp.dat of the same run.
    """
    folder = pathlib.Path(folder)
    record = _read(folder / "wakeup.dat", ["vod", "pd", "ready", "dvdd"])
    clamp = _read(folder / "clamp.dat", ["clamp_b"])
    if clamp["time"].size != record["time"].size or np.any(clamp["time"] != record["time"]):
        raise PlotDataError(f"{folder}: wakeup.dat and clamp.dat have different time scales")

    time = record["time"]
    half = float(record["dvdd"][-1]) / 2.0
    try:
        released = settle.last_crossing(time, record["pd"], half, rising=False)
        ready = settle.crossing(time, record["ready"], half, rising=True, after=released)
        opened = settle.crossing(time, clamp["clamp_b"], half, rising=False, after=released)
        valid = settle.settled_at(time, record["vod"], WINDOW_V)
    except settle.SettleError as error:
        raise PlotDataError(f"{folder}: {error}") from None

    return {
        "time": time - released,
        "vod": record["vod"],
        "pd": record["pd"],
        "ready": record["ready"],
        "clamp": clamp["clamp_b"],
        "dvdd": float(record["dvdd"][-1]),
        "final": float(record["vod"][-1]),
        "ready_s": ready - released,
        "opened_s": opened - released,
        "valid_s": valid - released,
    }


# ------------------------------------------------------------------
# Mode change
# ------------------------------------------------------------------
def read_mode_change(folder):
    """Mode-change record with its events, times counted from the step of sel_5k."""
    folder = pathlib.Path(folder)
    record = _read(folder / "mode_change.dat",
                   ["outp", "outn", "vod", "voc", "ready", "sel_5k", "mode_5k", "dvdd"])
    time = record["time"]
    half = float(record["dvdd"][0]) / 2.0
    selected = record["sel_5k"]
    try:
        step = settle.crossing(time, selected, half, rising=bool(selected[-1] > selected[0]))
        unready = settle.crossing(time, record["ready"], half, rising=False, after=step)
        left = min(settle.departure(time, record["outp"], step, WINDOW_V),
                   settle.departure(time, record["outn"], step, WINDOW_V))
        ready = settle.crossing(time, record["ready"], half, rising=True, after=unready)
        valid = max(settle.settled_at(time, record["vod"], WINDOW_V),
                    settle.settled_at(time, record["voc"], WINDOW_V), step)
    except settle.SettleError as error:
        raise PlotDataError(f"{folder}: {error}") from None

    return {
        "time": time - step,
        "vod": record["vod"],
        "voc": record["voc"],
        "ready": record["ready"],
        "sel_5k": selected,
        "mode_5k": record["mode_5k"],
        "dvdd": float(record["dvdd"][0]),
        "to_5k": bool(selected[-1] > half),
        "final": float(record["vod"][-1]),
        "unready_s": unready - step,
        "left_s": left - step,
        "ready_s": ready - step,
        "valid_s": valid - step,
    }


# ------------------------------------------------------------------
# THD sweep of the model
# ------------------------------------------------------------------
def read_thd_sweep(path):
    """Rows of the model's THD sweep and the count of failed points.

    Returns ({(corner, sel_5k, frequency_hz): (amplitudes, thd_db)}, failed,
    comment) with each curve sorted by amplitude.
    """
    path = pathlib.Path(path)
    if not path.is_file():
        raise PlotDataError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("#"):
        raise PlotDataError(f"{path}:1: expected a comment line starting with '#'")
    comment = lines[0].lstrip("#").strip()

    reader = csv.reader(lines[1:])
    header = next(reader, None)
    if header is None or [name.strip() for name in header] != THD_COLUMNS:
        raise PlotDataError(f"{path}:2: columns must be {','.join(THD_COLUMNS)}, not {header}")

    points = {}
    failed = 0
    for number, fields in enumerate(reader, start=3):
        if not fields:
            continue
        if len(fields) != len(THD_COLUMNS):
            raise PlotDataError(f"{path}:{number}: {len(fields)} fields, expected {len(THD_COLUMNS)}")
        corner, mode, frequency, amplitude, thd, status = (field.strip() for field in fields)
        if not corner or not status:
            raise PlotDataError(f"{path}:{number}: empty corner or status")
        if mode not in ("0", "1"):
            raise PlotDataError(f"{path}:{number}: sel_5k is '{mode}', 0 or 1 expected")
        try:
            frequency, amplitude = float(frequency), float(amplitude)
        except ValueError as error:
            raise PlotDataError(f"{path}:{number}: {error}") from None
        if status != "ok":
            if thd:
                raise PlotDataError(f"{path}:{number}: failed point '{status}' carries thd_db {thd}")
            failed += 1
            continue
        try:
            thd = float(thd)
        except ValueError:
            raise PlotDataError(f"{path}:{number}: ok point without a number in thd_db") from None
        if not all(math.isfinite(value) for value in (frequency, amplitude, thd)):
            raise PlotDataError(f"{path}:{number}: value not finite")
        points.setdefault((corner, int(mode), frequency), []).append((amplitude, thd))

    if not points:
        raise PlotDataError(f"{path}: no point with status ok")
    curves = {}
    for key, pairs in points.items():
        pairs.sort()
        curves[key] = (np.array([pair[0] for pair in pairs]), np.array([pair[1] for pair in pairs]))
    return curves, failed, comment
