"""Lock time, static phase error and overshoot of a DLL lock run, from its line input and last tap."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from garvi.waves import WaveError, crossings, read_wrdata  # noqa: E402

PERIOD = 5e-9
LOCK_BAND = 15e-12
SETTLED_CYCLES = 20
# reset is released at 40 ns; an edge launched before then, while the supply and the preset were still
# settling, may take longer than one period to cross the line, so edges are paired from one period later
PAIR_FROM = 45e-9
COLUMNS = ["line", "last", "vc", "vbp", "vdd", "isup"]


class LockError(RuntimeError):
    pass


def line_delays(time, line, last, level):
    """Delay of every line-input rising edge to the last tap, with the edge launched by it at the last tap."""
    starts = crossings(time, line, level, "rise")
    ends = crossings(time, last, level, "rise")
    starts = starts[starts > PAIR_FROM]
    if starts.size < 2:
        raise LockError("the line carries no edges after reset is released")
    ends = ends[ends > starts[0]]
    if ends.size < 2:
        raise LockError("the last tap carries no edges after reset is released")

    # at reset release the line is preset to its shortest delay, below one period, so the first edge at
    # the last tap after the first paired line edge belongs to the latest line edge before it; from there
    # edges pair one to one, and a lost or added edge shows as a jump of a whole period
    first = ends[0]
    launched = np.flatnonzero(starts < first)
    if launched.size == 0:
        raise LockError("no line edge precedes the first edge at the last tap")
    offset = launched[-1]
    if first - starts[offset] >= PERIOD:
        raise LockError("the preset delay is not below one period")
    count = min(starts.size - offset, ends.size)
    return ends[:count], ends[:count] - starts[offset:offset + count]


def figures(path):
    waves = read_wrdata(path, COLUMNS)
    time, line = waves["line"]
    last = waves["last"][1]
    level = 0.5 * np.median(waves["vdd"][1][time > time[-1] - 100e-9])
    at, delay = line_delays(time, line, last, level)
    error = delay - PERIOD
    if at.size < 2 * SETTLED_CYCLES:
        raise LockError(f"only {at.size} edges at the last tap")

    outside = np.flatnonzero(np.abs(error) > LOCK_BAND)
    if outside.size and outside[-1] >= at.size - SETTLED_CYCLES:
        raise LockError(f"the line never reaches lock: final delay {delay[-1] * 1e9:.4f} ns against {PERIOD * 1e9:.1f} ns")
    lock = at[outside[-1] + 1] if outside.size else at[0]

    settled = delay[-SETTLED_CYCLES:].mean()
    phase_error = np.abs(error[-SETTLED_CYCLES:]).mean()
    direction = np.sign(settled - delay[0]) or 1.0
    reached = np.flatnonzero(direction * (delay - settled) >= 0)
    overshoot = max(0.0, (direction * (delay[reached[0]:] - settled)).max()) if reached.size else 0.0
    return lock, phase_error, overshoot


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        lock, phase_error, overshoot = figures(Path(folder) / "dll_lock.txt")
    except (WaveError, LockError) as error:
        print(f"dll_lock: {error}", file=sys.stderr)
        return 1
    print(f"lock_ns = {lock * 1e9:.1f}")
    print(f"phase_error_ps = {phase_error * 1e12:.2f}")
    print(f"overshoot_ps = {overshoot * 1e12:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
