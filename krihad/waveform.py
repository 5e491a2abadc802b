# ------------------------------------------------------------------------------
# waveform.py: ngspice wrdata tables and edge finding
# ------------------------------------------------------------------------------

from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    pass


def read_table(path, required=()):
    """Columns of a wrdata file written with wr_vecnames and wr_singlescale."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such waveform file")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise WaveformError(f"{path}: too few lines")
    names = [name.lower() for name in lines[0].split()]
    try:
        data = np.array([[float(field) for field in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise WaveformError(f"{path}: unparsed line ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise WaveformError(f"{path}: {data.shape[1] if data.ndim == 2 else 0} columns for {len(names)} names")
    table = {name: data[:, index] for index, name in enumerate(names)}
    missing = [name for name in required if name.lower() not in table]
    if missing:
        raise WaveformError(f"{path}: missing columns {', '.join(missing)}")
    time = table.get("time")
    if time is None or np.any(np.diff(time) < 0):
        raise WaveformError(f"{path}: time column missing or not increasing")
    return table


def crossings(time, value, level, rising):
    """Interpolated times where value crosses level in one direction."""
    above = value > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def at(time, value, instants):
    return np.interp(instants, time, value)
