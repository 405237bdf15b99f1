from dataclasses import dataclass

import numpy as np

from garvi.waves import crossings

PERIOD = 5e-9
LOCK_BAND = 15e-12
SETTLED_CYCLES = 20


class LockError(ValueError):
    pass


@dataclass(frozen=True)
class Lock:
    time: float
    phase_error: float
    overshoot: float
    settled: float


def line_delays(time, line, last, level, pair_from, period=PERIOD):
    """Delay from every rising edge at the line input to the edge that it launches at the last tap.

    Edges are paired from pair_from on, which must lie after reset is released and after any edge launched
    while the supply and the preset were still settling has left the line.
    """
    starts = crossings(time, line, level, "rise")
    ends = crossings(time, last, level, "rise")
    starts = starts[starts > pair_from]
    if starts.size < 2:
        raise LockError("the line input carries no edges after reset is released")
    ends = ends[ends > starts[0]]
    if ends.size < 2:
        raise LockError("the last tap carries no edges after reset is released")

    # The preset holds the line below one period, so the first edge at the last tap belongs to the latest
    # line edge before it. From there edges pair one to one, and a lost or added edge shows as a jump of a
    # whole period.
    launched = np.flatnonzero(starts < ends[0])
    if launched.size == 0:
        raise LockError("no line edge precedes the first edge at the last tap")
    offset = launched[-1]
    if ends[0] - starts[offset] >= period:
        raise LockError("the preset delay is not below one period")
    count = min(starts.size - offset, ends.size)
    return ends[:count], ends[:count] - starts[offset:offset + count]


def lock_figures(at, delay, period=PERIOD):
    """Lock time, static phase error, overshoot and settled delay of a line from its delays.

    The line is locked from the first edge after the last one whose delay lies outside one period
    +/- LOCK_BAND, and it must stay locked over the last SETTLED_CYCLES edges. The phase error is the mean
    magnitude of the delay less one period over those edges. The overshoot is the largest excursion past the
    settled delay once the delay has first reached it.
    """
    at, delay = np.asarray(at, dtype=float), np.asarray(delay, dtype=float)
    if at.ndim != 1 or at.shape != delay.shape:
        raise LockError("edge times and delays must be equal one-dimensional lists")
    if not (np.all(np.isfinite(at)) and np.all(np.isfinite(delay))):
        raise LockError("an edge time or delay is not finite")
    if at.size < 2 * SETTLED_CYCLES:
        raise LockError(f"only {at.size} edges at the last tap, {2 * SETTLED_CYCLES} needed")
    if np.any(np.diff(at) <= 0):
        raise LockError("edge times must increase")
    jumps = np.flatnonzero(np.abs(np.diff(delay)) > period / 2)
    if jumps.size:
        step = delay[jumps[0] + 1] - delay[jumps[0]]
        raise LockError(f"the delay jumps by {step * 1e9:+.3f} ns at {at[jumps[0] + 1] * 1e9:.1f} ns, so an edge was "
                        "lost or added on the way to the last tap")
    error = delay - period

    outside = np.flatnonzero(np.abs(error) > LOCK_BAND)
    if outside.size and outside[-1] >= at.size - SETTLED_CYCLES:
        raise LockError(f"the line never locks: final delay {delay[-1] * 1e9:.4f} ns against {period * 1e9:.3f} ns")
    lock = at[outside[-1] + 1] if outside.size else at[0]

    settled = float(delay[-SETTLED_CYCLES:].mean())
    phase_error = float(np.abs(error[-SETTLED_CYCLES:]).mean())
    direction = np.sign(settled - delay[0]) or 1.0
    reached = np.flatnonzero(direction * (delay - settled) >= 0)
    overshoot = float(max(0.0, (direction * (delay[reached[0]:] - settled)).max()))
    return Lock(float(lock), phase_error, overshoot, settled)


def line_lock(time, line, last, level, pair_from, period=PERIOD):
    """Lock figures of a line from its input and last-tap waveforms."""
    return lock_figures(*line_delays(time, line, last, level, pair_from, period), period)


def largest_shift(at, delay, settled, since):
    """Largest distance of the delay from its settled value over the edges from since on."""
    at, delay = np.asarray(at, dtype=float), np.asarray(delay, dtype=float)
    if at.ndim != 1 or at.shape != delay.shape or not (np.all(np.isfinite(at)) and np.all(np.isfinite(delay))):
        raise LockError("edge times and delays must be equal one-dimensional lists of finite numbers")
    later = delay[at >= since]
    if not later.size:
        raise LockError(f"no edges after {since * 1e9:.1f} ns")
    return float(np.abs(later - settled).max())


def lock_wait_ratio(wait, locks):
    """Lock wait over the latest of the lock times."""
    locks = np.asarray(locks, dtype=float)
    if locks.ndim != 1 or locks.size == 0 or not np.all(np.isfinite(locks)) or np.any(locks <= 0):
        raise LockError("lock times must be one or more positive numbers")
    if not (np.isfinite(wait) and wait > 0):
        raise LockError(f"the lock wait must be a positive number, not {wait!r}")
    return float(wait / locks.max())
