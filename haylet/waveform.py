# ------------------------------------------------------------------
# waveform.py  Reading ngspice wrdata files
# ------------------------------------------------------------------
"""Columns written by ngspice's wrdata with wr_singlescale and wr_vecnames."""

import math
import pathlib

import numpy as np


class WaveformError(ValueError):
    """A waveform file that is missing, empty or garbled."""


def read_wrdata(path, names):
    """Return {name: array} for the named columns, plus the scale as 'time'.

    The file must hold one header line of vector names and at least two
    rows of numbers. Every value must parse and be finite.
    """
    path = pathlib.Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise WaveformError(f"{path}: fewer than two rows of data")

    header = [name.lower() for name in lines[0]]
    columns = {}
    for name in names:
        key = name.lower()
        if key not in header:
            raise WaveformError(f"{path}: no column {name} in {lines[0]}")
        columns[name] = header.index(key)

    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise WaveformError(f"{path}:{number}: {len(fields)} fields, expected {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise WaveformError(f"{path}:{number}: {error}") from None
        if not all(math.isfinite(value) for value in values):
            raise WaveformError(f"{path}:{number}: value not finite")
        rows.append(values)

    data = np.array(rows)
    result = {"time": data[:, 0]}
    for name, index in columns.items():
        result[name] = data[:, index]
    if np.any(np.diff(result["time"]) <= 0):
        raise WaveformError(f"{path}: scale is not strictly increasing")
    return result
