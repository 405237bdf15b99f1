"""Lock time, static phase error and overshoot of a DLL lock run, from its line input and last tap."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from garvi.lock import LockError, line_lock  # noqa: E402
from garvi.waves import WaveError, read_wrdata  # noqa: E402

# reset is released at 40 ns, and edges are paired from one period later
PAIR_FROM = 45e-9
COLUMNS = ["line", "last", "vc", "vbp", "vdd", "isup"]


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        waves = read_wrdata(Path(folder) / "dll_lock.txt", COLUMNS)
        time, line = waves["line"]
        level = 0.5 * np.median(waves["vdd"][1][time > time[-1] - 100e-9])
        lock = line_lock(time, line, waves["last"][1], level, PAIR_FROM)
    except (WaveError, LockError) as error:
        print(f"dll_lock: {error}", file=sys.stderr)
        return 1
    print(f"lock_ns = {lock.time * 1e9:.1f}")
    print(f"phase_error_ps = {lock.phase_error * 1e12:.2f}")
    print(f"overshoot_ps = {lock.overshoot * 1e12:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
