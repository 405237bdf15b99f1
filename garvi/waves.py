import warnings

import numpy as np


class WaveError(ValueError):
    pass


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file (time and value pairs, one pair a vector) as {name: (time, value)}."""
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore", UserWarning)
            table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise WaveError(f"{path}: {error}") from None
    if table.size == 0 or table.shape[1] != 2 * len(names):
        raise WaveError(f"{path}: expected {2 * len(names)} columns for {', '.join(names)}, found {table.shape[1] if table.size else 0}")
    if not np.all(np.isfinite(table)):
        raise WaveError(f"{path}: holds a value that is not a finite number")
    return {name: (table[:, 2 * index], table[:, 2 * index + 1]) for index, name in enumerate(names)}


def crossings(time, value, level, edge="rise"):
    """Times at which value crosses level, linearly interpolated between timepoints."""
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise WaveError("time and value must be equal one-dimensional arrays of two or more points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise WaveError("time or value holds a number that is not finite")
    if np.any(np.diff(time) <= 0):
        raise WaveError("time must increase strictly")
    if edge not in ("rise", "fall"):
        raise WaveError(f"edge is rise or fall, not {edge!r}")
    above = value >= level
    if edge == "rise":
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    t0, t1, v0, v1 = time[index], time[index + 1], value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def logic_levels(time, value, at, vdd):
    """Logic levels (0 or 1) of a digital node at the times in at, split at vdd/2."""
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    at = np.atleast_1d(np.asarray(at, dtype=float))
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise WaveError("time and value must be equal one-dimensional arrays of two or more points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value)) and np.all(np.isfinite(at))):
        raise WaveError("time, value or a sample time is not finite")
    if not np.isfinite(vdd) or vdd <= 0:
        raise WaveError(f"vdd must be a positive number, not {vdd!r}")
    if np.any(at < time[0]) or np.any(at > time[-1]):
        raise WaveError(f"a sample time lies outside the record ({time[0]:.4g} s to {time[-1]:.4g} s)")
    sampled = np.interp(at, time, value)

    # a node caught between levels is an edge in flight or a weak driver, and neither is a logic value
    if np.any((sampled > 0.2 * vdd) & (sampled < 0.8 * vdd)):
        worst = at[np.argmin(np.abs(sampled - 0.5 * vdd))]
        raise WaveError(f"node is between logic levels at {worst:.6g} s")
    return (sampled >= 0.5 * vdd).astype(int)
