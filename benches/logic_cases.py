"""Verdicts of the logic cases deck: codes 13 to 15 valid, 16 cycles flagged as overflow, an orphan STOP
discarded with the channel re-armed and the next hit converted, two STARTs in one conversion counted, and a
START with no STOP timed out although a later STOP launches the fast loop."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from garvi.codes import SIGNALS, CodeError, Hit, assess, bin_centre  # noqa: E402
from garvi.waves import WaveError, read_wrdata  # noqa: E402

PERIOD = 1.1e-9

# hit time in fast-clock periods as in the deck, expected outcome, count held, STARTs while busy, and the
# figure that the case feeds; a code hit gets the Tf at the middle of its nominal bin, so only its own code
# is right
CASES = [
    (637, "code", 13, 0, "overflow_errors"),
    (728, "busy", 6, 2, "busy_errors"),
    (880, "code", 15, 0, "overflow_errors"),
    (1100, "overflow", 16, 0, "overflow_errors"),
    (1300, "orphan", None, 0, "orphan_errors"),
    (1500, "code", 14, 0, "orphan_errors"),
    (1700, "timeout", None, 1, "late_stop_errors"),
    (1800, "timeout", None, 1, "late_stop_errors"),
]


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        traces = read_wrdata(folder / "logic.txt", list(SIGNALS))
        hits = [Hit(periods * PERIOD, outcome, None if count is None else bin_centre(count), extra)
                for periods, outcome, count, extra, _ in CASES]
        verdicts = assess(hits, traces, vdd)
    except (KeyError, ValueError, CodeError, WaveError) as error:
        print(f"logic_cases: {error}", file=sys.stderr)
        return 1
    errors = dict.fromkeys((case[-1] for case in CASES), 0)
    for verdict, (_, outcome, count, _, figure) in zip(verdicts, CASES):
        problem = verdict.problem
        if problem is None and outcome in ("code", "busy") and verdict.code != count:
            problem = f"code {verdict.code}, expected {count}"
        errors[figure] += problem is not None
        print(f"hit at {verdict.hit.time * 1e9:.1f} ns ({outcome}, {count or 'no'} cycles): code {verdict.code}, "
              f"flags {','.join(verdict.flags) or 'none'}, busy {verdict.busy_before} to {verdict.busy_after}: "
              f"{problem or 'as expected'}")
    for figure, count in errors.items():
        print(f"{figure} = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
