import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from garvi.codes import SIGNALS, CodeError, Hit, assess, changed_repeats  # noqa: E402
from garvi.lock import PERIOD, LockError, largest_shift, line_delays, lock_figures, lock_wait_ratio  # noqa: E402
from garvi.waves import WaveError, crossings, logic_levels, read_wrdata  # noqa: E402


@dataclass(frozen=True)
class Case:
    outcome: str
    starts: int = 1
    stops: int = 1
    row: str = "code_errors"


SWEEP = Case("code")
BAD = "bad_input_errors"

# expected hits in order of their first START
SCHEDULES = {
    "whole": [SWEEP] * 3,
    "typical": [
        Case("locked", row=BAD),
        Case("arming", row=BAD),
        *[SWEEP] * 12,
        Case("busy", starts=2, stops=2, row=BAD),
        Case("overflow", row=BAD),
        # a START with no STOP, then a whole hit inside its timeout
        Case("timeout", starts=2, stops=1, row=BAD),
    ],
}

# the START of the arming case must follow the rising edge of arm at the core by 0.1 to 0.3 ns
ARMING_DELAY = (0.1e-9, 0.3e-9)


class BenchError(RuntimeError):
    pass


def hits_of(record, vdd, schedule):
    """Hits of the schedule, from the START and STOP edges at the core's inputs."""
    starts = crossings(*record["start"], 0.5 * vdd, "rise")
    stops = crossings(*record["stop"], 0.5 * vdd, "rise")
    if starts.size != sum(case.starts for case in schedule):
        raise BenchError(f"found {starts.size} STARTs, the schedule has {sum(case.starts for case in schedule)}")
    firsts = np.cumsum([0] + [case.starts for case in schedule])[:-1]
    hits = []
    for index, case in enumerate(schedule):
        time = starts[firsts[index]]
        end = starts[firsts[index + 1]] if index + 1 < len(schedule) else np.inf
        own = stops[(stops >= time) & (stops < end)]
        if own.size != case.stops:
            raise BenchError(f"the hit at {time * 1e9:.1f} ns has {own.size} STOPs, the schedule has {case.stops}")
        tf = own[0] - time if own.size and case.outcome != "timeout" else None
        hits.append(Hit(time, case.outcome, tf, case.starts - 1))
    return hits


def arming_problem(hit, arm_rises):
    before = arm_rises[arm_rises < hit.time]
    if not before.size:
        return "arm never rose before the START"
    delay = hit.time - before[-1]
    if not ARMING_DELAY[0] <= delay <= ARMING_DELAY[1]:
        return (f"START {delay * 1e9:.3f} ns after arm rose, outside {ARMING_DELAY[0] * 1e9:.1f} to "
                f"{ARMING_DELAY[1] * 1e9:.1f} ns")
    return None


def disarmed(hits, arm, vdd):
    """Hits other than those in the lock wait or as arm rises whose START found arm low at the core."""
    timed = [hit for hit in hits if hit.outcome not in ("locked", "arming")]
    if not timed:
        return []
    levels = logic_levels(*arm, [hit.time for hit in timed], vdd)
    return [hit for hit, level in zip(timed, levels) if not level]


def top_dead_time(verdicts):
    """START to the next rise of arm for the hit with the largest Tf.

    None when that hit gave no code, or raised a flag, or arm did not rise again, because its dead time
    would then not be that of a conversion.
    """
    if not verdicts:
        raise BenchError("no sweep hits to take a dead time from")
    top = max(verdicts, key=lambda verdict: verdict.hit.tf)
    if top.rearm is None or top.code is None or top.flags:
        return None
    return top.rearm - top.hit.time


def describe(verdict):
    hit = verdict.hit
    tf = "" if hit.tf is None else f", Tf {hit.tf * 1e12:.1f} ps"
    dead = "" if verdict.rearm is None else f", armed again after {(verdict.rearm - hit.time) * 1e9:.1f} ns"
    return (f"hit at {hit.time * 1e9:.2f} ns ({hit.outcome}{tf}): code {verdict.code}, "
            f"flags {','.join(verdict.flags) or 'none'}, busy {verdict.busy_before} to {verdict.busy_after}{dead}: "
            f"{verdict.problem or 'as expected'}")


def dll_figures(folder, vdd, rstn_release, first_hit):
    """Lock figures of each line from power-up to the first hit, and how far the hits move its delay.

    A line that does not lock gives its reason in place of figures, so that the other figures still print.
    """
    waves = read_wrdata(folder / "dlls.txt", ["line1", "last1", "line2", "last2"])
    figures = {}
    for name in ("1", "2"):
        time, line = waves[f"line{name}"]
        try:
            at, delay = line_delays(time, line, waves[f"last{name}"][1], 0.5 * vdd, rstn_release + PERIOD)
            before = at < first_hit
            lock = lock_figures(at[before], delay[before])
            figures[name] = lock, largest_shift(at, delay, lock.settled, first_hit)
        except LockError as error:
            figures[name] = str(error)
    return figures


def run(bench, folder, vdd):
    schedule = SCHEDULES[bench]
    record = read_wrdata(folder / "hits.txt", ["start", "stop", "rstn", "arm"])
    traces = read_wrdata(folder / "logic.txt", list(SIGNALS))
    hits = hits_of(record, vdd, schedule)
    verdicts = assess(hits, traces, vdd)
    arm_rises = crossings(*record["arm"], 0.5 * vdd, "rise")
    rstn_release = crossings(*record["rstn"], 0.5 * vdd, "rise")
    if rstn_release.size != 1 or not arm_rises.size:
        raise BenchError(f"reset released {rstn_release.size} times, arm rose {arm_rises.size} times")

    # a START that meets arm low is still counted, and named, because it means that arm came late
    early = disarmed(hits, record["arm"], vdd)
    problems = []
    for case, verdict in zip(schedule, verdicts):
        problem = verdict.problem
        if problem is None and case.outcome == "arming":
            problem = arming_problem(verdict.hit, arm_rises)
        if verdict.hit in early:
            problem = "START while arm was low at the core"
        problems.append(problem)
        print(describe(verdict) if problem == verdict.problem else f"{describe(verdict)}, but {problem}")
    for verdict in changed_repeats(verdicts):
        index = verdicts.index(verdict)
        if problems[index] is None:
            problems[index] = "code differs from the plain hit with the same Tf"
            print(f"hit at {verdict.hit.time * 1e9:.2f} ns: code {verdict.code} differs from the plain hit with the same Tf")

    figures = {}
    for row in dict.fromkeys(case.row for case in schedule):
        figures[row] = sum(problem is not None for case, problem in zip(schedule, problems) if case.row == row)

    dead_time = top_dead_time([verdict for case, verdict in zip(schedule, verdicts) if case is SWEEP])
    if dead_time is not None:
        figures["dead_time_ns"] = dead_time * 1e9

    wait = arm_rises[0] - rstn_release[0]
    figures["lock_wait_ns"] = wait * 1e9
    if bench == "whole":
        locks = dll_figures(folder, vdd, rstn_release[0], hits[0].time)
        for name, result in locks.items():
            if isinstance(result, str):
                print(f"dll{name} before the first hit: {result}")
                continue
            lock, shift = result
            figures[f"dll{name}_lock_ns"] = lock.time * 1e9
            figures[f"dll{name}_phase_error_ps"] = lock.phase_error * 1e12
            figures[f"dll{name}_overshoot_ps"] = lock.overshoot * 1e12
            figures[f"dll{name}_hit_shift_ps"] = shift * 1e12
            print(f"dll{name} settles at {lock.settled * 1e9:.4f} ns before the first hit")

        # lock times count from power-up and the wait from reset release, so the ratio errs low
        if not any(isinstance(result, str) for result in locks.values()):
            figures["lock_wait_ratio"] = lock_wait_ratio(wait, [lock.time for lock, _ in locks.values()])
    return figures


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in SCHEDULES:
        print(f"usage: hit_codes.py {'|'.join(SCHEDULES)}", file=sys.stderr)
        return 2
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        figures = run(sys.argv[1], folder, vdd)
    except (KeyError, ValueError, BenchError, CodeError, LockError, WaveError) as error:
        print(f"hit_codes: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
