"""Waveform files written by ngspice's wrdata."""

import math

import numpy as np


class WaveError(ValueError):
    """A waveform file that cannot be trusted."""


def read_wrdata(path, names):
    """Read a wrdata file holding the vectors `names`, in that order.

    wrdata writes a time column before every vector, so a row has
    2 * len(names) numbers. Any short row, unparsed token, non-finite
    value or time that does not rise makes the file invalid.
    """
    columns = 2 * len(names)
    rows = []
    with open(path, encoding="ascii", errors="strict") as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != columns:
                raise WaveError(f"{path}:{number}: {len(fields)} fields, expected {columns}")
            try:
                values = [float(field) for field in fields]
            except ValueError as error:
                raise WaveError(f"{path}:{number}: {error}") from None
            if not all(math.isfinite(value) for value in values):
                raise WaveError(f"{path}:{number}: value is not finite")
            rows.append(values)
    if len(rows) < 2:
        raise WaveError(f"{path}: {len(rows)} rows, too few to measure")
    data = np.array(rows)
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise WaveError(f"{path}: time does not rise")
    for column in range(2, columns, 2):
        if not np.array_equal(data[:, column], time):
            raise WaveError(f"{path}: time columns disagree")
    waves = {"time": time}
    for index, name in enumerate(names):
        waves[name] = data[:, 2 * index + 1]
    return waves
