"""Waveforms written by ngspice's wrdata, and the crossings measured on them."""

from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    pass


def read(path, columns):
    """Time and the named vectors of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path} is missing")
    lines = path.read_text().splitlines()
    if not lines:
        raise WaveformError(f"{path} is empty")
    names = lines[0].split()
    try:
        data = np.array([[float(field) for field in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise WaveformError(f"{path}: a line is not numeric ({error})") from None
    if data.ndim != 2 or data.shape[0] < 2 or data.shape[1] != len(names):
        raise WaveformError(f"{path}: expected {len(names)} columns and two rows at least")
    # ngspice writes the point at a breakpoint twice, so a repeated time is dropped and only time
    # that goes back is refused
    step = np.diff(data[:, 0])
    if np.any(step < 0):
        raise WaveformError(f"{path}: time goes back at {data[1:, 0][step < 0][0]:.6g} s")
    data = data[np.concatenate(([True], step > 0))]
    if data.shape[0] < 2:
        raise WaveformError(f"{path}: expected two distinct time points at least")
    found = {}
    for name in columns:
        if name not in names:
            raise WaveformError(f"{path} has no column {name} (has {', '.join(names)})")
        found[name] = data[:, names.index(name)]
    return data[:, 0], found


def crossings(time, value, level, rising=True, hysteresis=0.0):
    """Interpolated times at which value crosses level, rising or falling.

    A crossing counts only after the signal has been beyond level -+ hysteresis on the other side, so
    that numerical ripple at the threshold does not add edges.
    """
    time = np.asarray(time, float)
    value = np.asarray(value, float)
    if time.shape != value.shape or time.size < 2:
        raise WaveformError("time and value must be equal arrays of two samples at least")
    sign = 1.0 if rising else -1.0
    v = sign * (value - level)
    armed = False
    found = []
    for index in range(1, v.size):
        if v[index - 1] < -hysteresis:
            armed = True
        if armed and v[index - 1] < 0 <= v[index]:
            fraction = -v[index - 1] / (v[index] - v[index - 1])
            found.append(time[index - 1] + fraction * (time[index] - time[index - 1]))
            armed = False
    return np.array(found)
