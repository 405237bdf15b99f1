from dataclasses import dataclass

import numpy as np

from garvi.waves import crossings, logic_levels

OUTCOMES = ("code", "busy", "arming", "locked", "timeout", "overflow", "orphan")
FLAGS = ("overflow", "timeout", "orphan")
SIGNALS = ("arm", "valid", "overflow", "timeout", "orphan", "busy0", "busy1", "busy2") + tuple(f"code{bit}" for bit in range(8))
HIGHEST_CODE = 15
BUSY_FULL = 7

# nominal bins: LSB = T/132, and the threshold puts the eleventh edge 4.7 ps past tau1
PERIOD = 5e-9
LSB = PERIOD / 132
THRESHOLD = 4.7e-12

# A code is right when Tf lies in its nominal bin widened by MARGIN on each side. MARGIN is the error budget
# of the eleventh edge about its aim (3.2 ps loop asymmetry, 2 ps threshold, 6 ps from the two static phase
# errors, 3 ps replica tracking). It stays under LSB/2, so a code one off at a bin centre is an error.
MARGIN = 14.2e-12


class CodeError(ValueError):
    pass


@dataclass(frozen=True)
class Hit:
    """A hit's first START time, its expected outcome, its Tf and the STARTs expected to count as busy."""

    time: float
    outcome: str
    tf: float | None = None
    extra_starts: int = 0


@dataclass(frozen=True)
class Verdict:
    hit: Hit
    code: int | None
    flags: tuple
    busy_before: int
    busy_after: int
    rearm: float | None
    problem: str | None


def johnson_count(bits):
    """Count held by an eight-stage Johnson counter, from its stage outputs (stage 0 first)."""
    bits = [int(bit) for bit in bits]
    if len(bits) != 8 or any(bit not in (0, 1) for bit in bits):
        raise CodeError(f"a Johnson state is eight bits of 0 or 1, not {bits}")
    ones = sum(bits)
    if bits == [1] * ones + [0] * (8 - ones):
        return ones
    if bits == [0] * (8 - ones) + [1] * ones:
        return 16 - ones
    raise CodeError(f"{bits} is not a state of the Johnson counter")


def bin_edge(code):
    """Nominal upper edge of a code's bin in Tf."""
    return THRESHOLD + code * LSB


def bin_centre(code):
    """Nominal middle of a code's bin in Tf."""
    return THRESHOLD + (code - 0.5) * LSB


def right_codes(tf):
    """Codes that a hit with this Tf may read: those whose nominal bin, widened by MARGIN, holds Tf.

    Code 1 also takes every Tf below its bin, where the fast edge wins on the first passage.
    """
    if tf is None or not np.isfinite(tf) or tf < 0:
        raise CodeError(f"Tf must be a number of zero or more, not {tf!r}")
    return [code for code in range(1, HIGHEST_CODE + 1)
            if (code == 1 or tf > bin_edge(code - 1) - MARGIN) and tf <= bin_edge(code) + MARGIN]


def is_code_error(tf, code):
    """True when a hit has no code or a code that its Tf does not allow."""
    allowed = right_codes(tf)
    return code is None or int(code) not in allowed


def code_errors(tf, codes):
    """Number of hits whose code is missing or not allowed by its Tf."""
    tf = np.asarray(tf, dtype=float)
    codes = list(codes)
    if tf.ndim != 1 or tf.size == 0 or tf.size != len(codes):
        raise CodeError("tf and codes must be equal one-dimensional lists of one or more hits")
    return sum(is_code_error(t, c) for t, c in zip(tf, codes))


def assess(hits, traces, vdd):
    """Verdict for every hit, judged on the logic's outputs between its START and the next hit's."""
    hits = list(hits)
    if not hits:
        raise CodeError("no hits to judge")
    for hit in hits:
        if hit.outcome not in OUTCOMES:
            raise CodeError(f"unknown outcome {hit.outcome!r}, expected one of {', '.join(OUTCOMES)}")
        if hit.outcome in ("code", "busy", "arming") and (hit.tf is None or not np.isfinite(hit.tf) or hit.tf < 0):
            raise CodeError(f"hit at {hit.time:.6g} s expects a code and needs a Tf of zero or more")
        if int(hit.extra_starts) != hit.extra_starts or hit.extra_starts < 0:
            raise CodeError(f"hit at {hit.time:.6g} s: extra STARTs must be a whole number of zero or more")
        if hit.outcome == "busy" and hit.extra_starts < 1:
            raise CodeError(f"busy hit at {hit.time:.6g} s needs one or more extra STARTs")
        if hit.outcome == "code" and hit.extra_starts:
            raise CodeError(f"plain hit at {hit.time:.6g} s has extra STARTs")
    times = np.array([hit.time for hit in hits], dtype=float)
    if not np.all(np.isfinite(times)) or np.any(np.diff(times) <= 0):
        raise CodeError("hit times must be finite and increasing")
    missing = [name for name in SIGNALS if name not in traces]
    if missing:
        raise CodeError(f"traces lack {', '.join(missing)}")
    start, end = max(traces[name][0][0] for name in SIGNALS), min(traces[name][0][-1] for name in SIGNALS)
    if times[0] <= start or times[-1] >= end:
        raise CodeError("every hit must lie inside the record")

    # events
    def rises(name):
        return crossings(*traces[name], 0.5 * vdd, "rise")

    def level(name, at):
        return logic_levels(*traces[name], at, vdd)

    valid_rises, valid_falls = rises("valid"), crossings(*traces["valid"], 0.5 * vdd, "fall")
    flag_rises = {name: rises(name) for name in FLAGS}
    arm_rises = rises("arm")

    def busy(at):
        return int(sum(level(f"busy{bit}", at)[0] << bit for bit in range(3)))

    def code_at(rise):
        later = valid_falls[valid_falls > rise]
        middle = 0.5 * (rise + (later[0] if later.size else end))
        return johnson_count([level(f"code{bit}", middle)[0] for bit in range(8)])

    # Each hit owns the events from its START to the next hit's. The first also owns those before it, so
    # that a VALID in the lock wait is caught.
    verdicts = []
    for index, hit in enumerate(hits):
        low = start if index == 0 else hit.time
        high = hits[index + 1].time if index + 1 < len(hits) else end

        def inside(events):
            return events[(events >= low) & (events < high)]

        valids, flags, arms = inside(valid_rises), {name: inside(flag_rises[name]) for name in FLAGS}, inside(arm_rises)
        raised = tuple(name for name in FLAGS if flags[name].size)
        later_arms = arms[arms > hit.time]
        rearm = float(later_arms[0]) if later_arms.size else None
        busy_before, busy_after = busy(hit.time), busy(high)
        code, problem = None, None
        if valids.size:
            try:
                code = code_at(valids[0])
            except CodeError as error:
                problem = str(error)
        if problem is None:
            problem = _outcome_problem(hit, valids, flags, raised, arms, code)
        if problem is None:
            expected = min(BUSY_FULL, busy_before + int(hit.extra_starts))
            if busy_after != expected:
                problem = f"busy count went from {busy_before} to {busy_after}, expected {expected}"
        verdicts.append(Verdict(hit, code, raised, busy_before, busy_after, rearm, problem))
    return verdicts


def _outcome_problem(hit, valids, flags, raised, arms, code):
    if valids.size > 1:
        return f"{valids.size} VALID pulses"
    if hit.outcome in ("code", "busy") or (hit.outcome == "arming" and valids.size):
        if raised:
            return f"flag {', '.join(raised)} raised with VALID" if valids.size else f"flag {', '.join(raised)} raised"
        if code is None or not 1 <= code <= HIGHEST_CODE:
            return "no valid code"
        if is_code_error(hit.tf, code):
            allowed = right_codes(hit.tf)
            return f"code {code} where Tf allows {' or '.join(map(str, allowed)) or 'none'}"
        return None
    if valids.size:
        return f"VALID with code {code}"
    if hit.outcome == "arming":
        return None
    if hit.outcome == "locked":
        return f"flag {', '.join(raised)} raised" if raised else None
    if raised != (hit.outcome,):
        return f"flags raised: {', '.join(raised) or 'none'}"
    if hit.outcome in ("timeout", "orphan") and not np.any(arms > flags[hit.outcome][0]):
        return "channel not re-armed"
    return None


def changed_repeats(verdicts, tolerance=5e-12):
    """Busy hits whose code differs from that of a plain hit with the same Tf.

    A second START during a conversion must leave the first hit's code as it would have been, so each busy
    hit is compared with a code hit whose Tf lies within tolerance of its own.
    """
    references = [verdict for verdict in verdicts if verdict.hit.outcome == "code"]
    changed = []
    for verdict in verdicts:
        if verdict.hit.outcome != "busy":
            continue
        same = [other for other in references if abs(other.hit.tf - verdict.hit.tf) <= tolerance]
        if not same:
            raise CodeError(f"the busy hit at {verdict.hit.time:.6g} s has no plain hit with the same Tf to compare")
        if any(other.code != verdict.code for other in same):
            changed.append(verdict)
    return changed


def judge(hits, traces, vdd):
    """Number of hits whose outcome differs from the expected one."""
    return sum(verdict.problem is not None for verdict in assess(hits, traces, vdd))
