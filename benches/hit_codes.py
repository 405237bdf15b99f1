import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from garvi.codes import SIGNALS, Hit, assess, changed_repeats  # noqa: E402
from garvi.waves import crossings, read_wrdata  # noqa: E402

# expected outcome of each hit, in order of its START
SCHEDULES = {
    "whole": ["code"] * 3,
    "typical": ["code"] * 12,
    "bad_inputs": ["locked", "code", "busy", "overflow", "timeout"],
}

# a START this close after another belongs to the same hit
SAME_HIT = 10e-9


def hits_of(record, vdd, outcomes):
    starts = crossings(*record["start"], 0.5 * vdd, "rise")
    stops = crossings(*record["stop"], 0.5 * vdd, "rise")
    firsts = [time for index, time in enumerate(starts) if index == 0 or time - starts[index - 1] > SAME_HIT]
    if len(firsts) != len(outcomes):
        raise SystemExit(f"found {len(firsts)} hits, the schedule has {len(outcomes)}")
    hits = []
    for index, (time, outcome) in enumerate(zip(firsts, outcomes)):
        end = firsts[index + 1] if index + 1 < len(firsts) else np.inf
        own = stops[(stops >= time) & (stops < end)]
        if outcome == "timeout":
            if own.size:
                raise SystemExit(f"the hit at {time * 1e9:.1f} ns should have no STOP")
            hits.append(Hit(time, outcome))
        else:
            if not own.size:
                raise SystemExit(f"the hit at {time * 1e9:.1f} ns has no STOP")
            hits.append(Hit(time, outcome, own[0] - time))
    return hits


def main():
    schedule = SCHEDULES[sys.argv[1]]
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    record = read_wrdata(folder / "hits.txt", ["start", "stop"])
    traces = read_wrdata(folder / "logic.txt", list(SIGNALS))
    hits = hits_of(record, vdd, schedule)
    verdicts, lsb = assess(hits, traces, vdd)
    for verdict in verdicts:
        tf = "" if verdict.hit.tf is None else f", Tf {verdict.hit.tf * 1e12:.1f} ps"
        print(f"hit at {verdict.hit.time * 1e9:.2f} ns ({verdict.hit.outcome}{tf}): code {verdict.code}, "
              f"flags {','.join(verdict.flags) or 'none'}, busy {verdict.busy_before} to {verdict.busy_after}: "
              f"{verdict.problem or 'as expected'}")
    print(f"fitted LSB {lsb * 1e12:.2f} ps" if lsb else "no LSB fitted")
    changed = [verdict for verdict in changed_repeats(verdicts) if verdict.problem is None]
    for verdict in changed:
        print(f"hit at {verdict.hit.time * 1e9:.2f} ns: code {verdict.code} differs from the plain hit with the same Tf")
    print(f"code_errors = {sum(verdict.problem is not None for verdict in verdicts) + len(changed)}")


if __name__ == "__main__":
    main()
