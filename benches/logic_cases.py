"""Verdicts of the logic cases deck: codes 13 to 15 valid, 16 cycles flagged as overflow, an orphan STOP
discarded with the channel re-armed and the next hit converted."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from garvi.codes import SIGNALS, Hit, assess  # noqa: E402
from garvi.waves import read_wrdata  # noqa: E402

PERIOD = 1.1e-9
LSB = 38e-12

# hit time (in fast-clock periods, as in the deck), expected outcome, count held, and the case it belongs to;
# a code hit gets the Tf at the middle of its bin, so that the fitted LSB is 38 ps and the code is judged exactly
CASES = [
    (637, "code", 13, "overflow"),
    (880, "code", 15, "overflow"),
    (1100, "overflow", 16, "overflow"),
    (1300, "orphan", None, "orphan"),
    (1500, "code", 14, "orphan"),
]


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    traces = read_wrdata(folder / "logic.txt", list(SIGNALS))
    hits = [Hit(periods * PERIOD, outcome, None if count is None else (count - 0.5) * LSB)
            for periods, outcome, count, _ in CASES]
    verdicts, _ = assess(hits, traces, vdd)
    errors = {"overflow": 0, "orphan": 0}
    for verdict, (_, outcome, count, case) in zip(verdicts, CASES):
        problem = verdict.problem
        if problem is None and outcome == "code" and verdict.code != count:
            problem = f"code {verdict.code}, expected {count}"
        errors[case] += problem is not None
        print(f"hit at {verdict.hit.time * 1e9:.1f} ns ({outcome}, {count or 'no'} cycles): code {verdict.code}, "
              f"flags {','.join(verdict.flags) or 'none'}: {problem or 'as expected'}")
    print(f"overflow_errors = {errors['overflow']}")
    print(f"orphan_errors = {errors['orphan']}")


if __name__ == "__main__":
    main()
