import math
from dataclasses import dataclass

import numpy as np

from garvi.waves import crossings, logic_levels

OUTCOMES = ("code", "locked", "timeout", "overflow", "busy", "orphan")
FLAGS = ("overflow", "timeout", "orphan")
SIGNALS = ("arm", "valid", "overflow", "timeout", "orphan", "busy0", "busy1", "busy2") + tuple(f"code{bit}" for bit in range(8))
HIGHEST_CODE = 15


class CodeError(ValueError):
    pass


@dataclass(frozen=True)
class Hit:
    time: float
    outcome: str
    tf: float | None = None


@dataclass(frozen=True)
class Verdict:
    hit: Hit
    code: int | None
    flags: tuple
    busy_before: int
    busy_after: int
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


def fit_lsb(tf, codes):
    """LSB fitted through the origin, least squares of tf = lsb * (code - 1/2)."""
    tf, codes = _pairs(tf, codes)
    if np.any(np.isnan(codes)):
        raise CodeError("the fit takes valid codes only")
    if np.any(codes < 1):
        raise CodeError("codes start at 1")
    centres = codes - 0.5
    lsb = float(np.sum(tf * centres) / np.sum(centres * centres))
    if lsb <= 0:
        raise CodeError(f"fitted LSB {lsb:.4g} is not positive")
    return lsb


def is_code_error(tf, code, lsb):
    """True when a hit has no valid code or its code is more than one off ceil(tf / lsb)."""
    if not (np.isfinite(lsb) and lsb > 0):
        raise CodeError(f"LSB must be a positive number, not {lsb!r}")
    if tf is None or not np.isfinite(tf) or tf < 0:
        raise CodeError(f"Tf must be a number of zero or more, not {tf!r}")
    if code is None:
        return True
    return abs(int(code) - math.ceil(tf / lsb)) > 1


def code_errors(tf, codes, lsb=None):
    """Number of code errors, with the LSB fitted to the hits' own valid codes unless given."""
    tf, codes = _pairs(tf, codes)
    valid = ~np.isnan(codes)
    if lsb is None:
        if not np.any(valid):
            return int(tf.size)
        lsb = fit_lsb(tf[valid], codes[valid])
    return sum(is_code_error(t, None if np.isnan(c) else int(c), lsb) for t, c in zip(tf, codes))


def _pairs(tf, codes):
    tf = np.asarray(tf, dtype=float)
    codes = np.asarray([np.nan if code is None else code for code in codes], dtype=float)
    if tf.ndim != 1 or tf.shape != codes.shape or tf.size == 0:
        raise CodeError("tf and codes must be equal one-dimensional lists of one or more hits")
    if not np.all(np.isfinite(tf)) or np.any(tf < 0):
        raise CodeError("every Tf must be a finite number of zero or more")
    if np.any(np.isinf(codes)):
        raise CodeError("a code is not finite")
    return tf, codes


def assess(hits, traces, vdd):
    """Verdict for every hit, judged on the logic's outputs between its START and the next hit's."""
    hits = list(hits)
    if not hits:
        raise CodeError("no hits to judge")
    for hit in hits:
        if hit.outcome not in OUTCOMES:
            raise CodeError(f"unknown outcome {hit.outcome!r}, expected one of {', '.join(OUTCOMES)}")
        if hit.outcome in ("code", "busy") and (hit.tf is None or not np.isfinite(hit.tf) or hit.tf < 0):
            raise CodeError(f"hit at {hit.time:.6g} s expects a code and needs a Tf of zero or more")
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

    # per window
    windows = []
    for index, hit in enumerate(hits):
        low = start if index == 0 else hit.time
        high = hits[index + 1].time if index + 1 < len(hits) else end

        def inside(events):
            return events[(events >= low) & (events < high)]

        windows.append((hit, inside(valid_rises), {name: inside(flag_rises[name]) for name in FLAGS},
                        inside(arm_rises), busy(hit.time), busy(high)))

    # lsb from the run's own valid codes
    fitted = []
    for hit, valids, flags, _, _, _ in windows:
        if hit.outcome in ("code", "busy") and valids.size == 1 and not any(flags[name].size for name in FLAGS):
            try:
                code = code_at(valids[0])
            except CodeError:
                continue
            if 1 <= code <= HIGHEST_CODE:
                fitted.append((hit.tf, code))
    lsb = fit_lsb(*zip(*fitted)) if fitted else None

    verdicts = []
    for hit, valids, flags, arms, busy_before, busy_after in windows:
        raised = tuple(name for name in FLAGS if flags[name].size)
        code, problem = None, None
        if valids.size:
            try:
                code = code_at(valids[0])
            except CodeError as error:
                problem = str(error)
        if problem is None:
            problem = _outcome_problem(hit, valids, flags, raised, arms, code, busy_before, busy_after, lsb)
        verdicts.append(Verdict(hit, code, raised, busy_before, busy_after, problem))
    return verdicts, lsb


def _outcome_problem(hit, valids, flags, raised, arms, code, busy_before, busy_after, lsb):
    if valids.size > 1:
        return f"{valids.size} VALID pulses"
    if hit.outcome in ("code", "busy"):
        if raised:
            return f"flag {', '.join(raised)} raised"
        if code is None or not 1 <= code <= HIGHEST_CODE:
            return "no valid code"
        if is_code_error(hit.tf, code, lsb):
            return f"code {code} is more than one off {math.ceil(hit.tf / lsb)}"
        if hit.outcome == "busy" and busy_after <= busy_before:
            return f"busy count stayed at {busy_after}"
        return None
    if valids.size:
        return f"VALID with code {code}"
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
    verdicts, _ = assess(hits, traces, vdd)
    return sum(verdict.problem is not None for verdict in verdicts)
