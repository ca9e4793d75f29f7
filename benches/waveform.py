"""Edges and levels of sampled waveforms, as written by ngspice's wrdata."""

import numpy as np


class MeasurementError(Exception):
    pass


def load(path, names):
    """Columns of a wrdata file as {name: array}; the file holds time, then one (time, value) pair per name."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"cannot read {path}: {error}") from None
    if data.shape[0] < 2 or data.shape[1] != 2 * len(names):
        raise MeasurementError(f"{path}: expected {2 * len(names)} columns of {', '.join(names)}, found {data.shape[1]}")
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) < 0):
        raise MeasurementError(f"{path}: values are not finite or time runs backwards")
    columns = {"time": data[:, 0]}
    columns.update({name: data[:, 2 * index + 1] for index, name in enumerate(names)})
    return columns


def crossings(time, signal, level, rising=True):
    """Interpolated times at which signal crosses level in one direction."""
    above = signal > level
    index = np.flatnonzero(above[1:] & ~above[:-1]) if rising else np.flatnonzero(~above[1:] & above[:-1])
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def value_at(time, signal, instants):
    return np.interp(instants, time, signal)


def mean_over(time, signal, start, stop):
    """Time average of signal between start and stop (trapezoidal, on the simulator's own steps)."""
    if stop <= start:
        raise MeasurementError("empty averaging window")
    inside = (time > start) & (time < stop)
    t = np.concatenate([[start], time[inside], [stop]])
    v = np.concatenate([[np.interp(start, time, signal)], signal[inside], [np.interp(stop, time, signal)]])
    return float(np.sum((v[1:] + v[:-1]) / 2 * np.diff(t)) / (stop - start))
