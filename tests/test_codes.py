import numpy as np
import pytest

from garvi.codes import CodeError, Hit, SIGNALS, Verdict, assess, changed_repeats, code_errors, fit_lsb, is_code_error, johnson_count, judge
from garvi.waves import WaveError

PS, NS = 1e-12, 1e-9
VDD = 1.2
LSB = 38 * PS
END = 2000 * NS


# johnson states

def johnson_bits(count):
    state = [0] * 8
    for _ in range(count):
        state = [1 - state[7]] + state[:7]
    return state


def test_every_johnson_state_decodes():
    assert [johnson_count(johnson_bits(count)) for count in range(16)] == list(range(16))
    assert johnson_bits(3) == [1, 1, 1, 0, 0, 0, 0, 0]
    assert johnson_bits(10) == [0, 0, 1, 1, 1, 1, 1, 1]


@pytest.mark.parametrize("bits", [[1, 0, 1, 0, 0, 0, 0, 0], [0, 1, 0, 0, 0, 0, 0, 1], [1] * 7, [2, 0, 0, 0, 0, 0, 0, 0]])
def test_garbled_johnson_state_raises(bits):
    with pytest.raises(CodeError):
        johnson_count(bits)


# lsb fit and code errors

def test_fit_recovers_the_lsb():
    codes = np.arange(1, 12)
    assert fit_lsb(LSB * (codes - 0.5), codes) == pytest.approx(LSB)
    assert fit_lsb(2 * LSB * (codes - 0.5), codes) == pytest.approx(2 * LSB)


def test_fit_is_least_squares_through_the_origin():
    assert fit_lsb([10 * PS, 35 * PS], [1, 2]) == pytest.approx((10 * 0.5 + 35 * 1.5) / (0.25 + 2.25) * PS)


@pytest.mark.parametrize("tf, codes", [([], []), ([10 * PS], [1, 2]), ([10 * PS], [0]), ([10 * PS], [None]),
                                       ([-10 * PS], [1]), ([np.nan], [1]), ([10 * PS], [np.inf])])
def test_fit_rejects_bad_input(tf, codes):
    with pytest.raises(CodeError):
        fit_lsb(tf, codes)


def test_code_error_allows_one_either_way():
    tf = LSB * 6.5
    assert not is_code_error(tf, 7, LSB)
    assert not is_code_error(tf, 6, LSB)
    assert not is_code_error(tf, 8, LSB)
    assert is_code_error(tf, 9, LSB)
    assert is_code_error(tf, 5, LSB)
    assert is_code_error(tf, None, LSB)


@pytest.mark.parametrize("tf, lsb", [(None, LSB), (-1 * PS, LSB), (10 * PS, 0), (10 * PS, np.nan)])
def test_code_error_rejects_bad_input(tf, lsb):
    with pytest.raises(CodeError):
        is_code_error(tf, 1, lsb)


def test_code_errors_fit_the_run_itself():
    codes = list(range(1, 12))
    tf = [LSB * (code - 0.5) for code in codes]
    assert code_errors(tf, codes) == 0
    assert code_errors(tf, codes[:5] + [None] + codes[6:]) == 1
    assert code_errors(tf, codes[:5] + [9] + codes[6:]) == 1
    assert code_errors(tf, codes[:5] + [3] + codes[6:]) == 1
    assert code_errors(tf, [None] * 11) == 11
    assert code_errors(tf, codes, lsb=LSB / 2) == 9


# judge

class Channel:
    """Outputs of the logic for a list of hits, as analog traces with 50 ps edges."""

    def __init__(self):
        self.changes = {name: [] for name in SIGNALS}
        self.set("arm", 100 * NS, 1)

    def set(self, name, time, level):
        self.changes[name].append((time, level))

    def conversion(self, time, count, flag=None, rearm=True, valid=True):
        capture = time + 30 * NS
        self.set("arm", capture, 0)
        if rearm:
            self.set("arm", capture + 10 * NS, 1)
        if flag:
            self.set(flag, capture, 1)
            self.set(flag, capture + 10 * NS, 0)
            return
        for bit, level in enumerate(johnson_bits(count)):
            self.set(f"code{bit}", capture, level)
        if valid:
            self.set("valid", capture, 1)
            self.set("valid", capture + 10 * NS, 0)

    def busy(self, time, count):
        for bit in range(3):
            self.set(f"busy{bit}", time + 20 * NS, (count >> bit) & 1)

    def traces(self, edge=50 * PS):
        traces = {}
        for name, changes in self.changes.items():
            time, value, level = [0.0], [0.0], 0
            for at, new in sorted(changes):
                time += [at, at + edge]
                value += [level * VDD, new * VDD]
                level = new
            time.append(END)
            value.append(level * VDD)
            traces[name] = (np.array(time), np.array(value))
        return traces


def tf_of(code):
    return LSB * (code - 0.5)


def every_outcome():
    channel, hits = Channel(), []
    hits.append(Hit(50 * NS, "locked"))
    for index, code in enumerate((1, 4, 11, 13)):
        time = (200 + 100 * index) * NS
        channel.conversion(time, code)
        hits.append(Hit(time, "code", tf_of(code)))
    for time, flag in ((700 * NS, "overflow"), (800 * NS, "timeout"), (900 * NS, "orphan")):
        channel.conversion(time, 0, flag=flag)
        hits.append(Hit(time, flag))
    channel.conversion(1000 * NS, 7)
    channel.busy(1000 * NS, 1)
    hits.append(Hit(1000 * NS, "busy", tf_of(7)))
    return channel, hits


def test_judge_passes_every_expected_outcome():
    channel, hits = every_outcome()
    verdicts, lsb = assess(hits, channel.traces(), VDD)
    assert [verdict.problem for verdict in verdicts] == [None] * len(hits)
    assert lsb == pytest.approx(LSB)
    assert [verdict.code for verdict in verdicts[1:5]] == [1, 4, 11, 13]
    assert verdicts[-1].busy_before == 0 and verdicts[-1].busy_after == 1


def test_judge_counts_codes_off_the_line_either_way():
    channel, hits = every_outcome()
    hits[2] = Hit(hits[2].time, "code", tf_of(6))
    assert judge(hits, channel.traces(), VDD) == 1
    hits[2] = Hit(hits[2].time, "code", tf_of(2))
    assert judge(hits, channel.traces(), VDD) == 1
    hits[2] = Hit(hits[2].time, "code", tf_of(5))
    assert judge(hits, channel.traces(), VDD) == 0


@pytest.mark.parametrize("index, outcome", [(0, "code"), (1, "locked"), (5, "timeout"), (6, "overflow"), (7, "code"),
                                            (8, "code"), (4, "busy")])
def test_judge_counts_a_wrong_outcome(index, outcome):
    channel, hits = every_outcome()
    hits[index] = Hit(hits[index].time, outcome, tf_of(13) if outcome in ("code", "busy") else None)
    assert judge(hits, channel.traces(), VDD) == 1


def test_judge_counts_valid_inside_the_lock_wait():
    channel, hits = every_outcome()
    channel.conversion(hits[0].time - 45 * NS, 3)
    assert judge(hits, channel.traces(), VDD) == 1


def test_judge_counts_a_channel_left_disarmed():
    channel, hits = Channel(), [Hit(200 * NS, "timeout"), Hit(300 * NS, "code", tf_of(3))]
    channel.conversion(200 * NS, 0, flag="timeout", rearm=False)
    channel.conversion(300 * NS, 3)
    verdicts, _ = assess(hits, channel.traces(), VDD)
    assert verdicts[0].problem == "channel not re-armed"
    assert verdicts[1].problem is None


def test_judge_counts_missing_and_doubled_valid():
    channel, hits = Channel(), [Hit(200 * NS, "code", tf_of(3)), Hit(300 * NS, "code", tf_of(5)), Hit(400 * NS, "code", tf_of(8))]
    channel.conversion(200 * NS, 3)
    channel.conversion(300 * NS, 5, valid=False)
    channel.conversion(400 * NS, 8)
    channel.conversion(420 * NS, 8)
    assert [verdict.problem is None for verdict in assess(hits, channel.traces(), VDD)[0]] == [True, False, False]


def test_judge_counts_a_garbled_code():
    channel, hits = Channel(), [Hit(200 * NS, "code", tf_of(3)), Hit(300 * NS, "code", tf_of(5))]
    channel.conversion(200 * NS, 3)
    channel.conversion(300 * NS, 5)
    channel.set("code6", 332 * NS, 1)
    assert judge(hits, channel.traces(), VDD) == 1


def test_judge_with_no_valid_code_counts_every_code_hit():
    channel, hits = Channel(), [Hit(200 * NS, "code", tf_of(3)), Hit(300 * NS, "code", tf_of(5))]
    assert judge(hits, channel.traces(), VDD) == 2


def test_judge_rejects_bad_input():
    channel, hits = every_outcome()
    traces = channel.traces()
    with pytest.raises(CodeError):
        judge([], traces, VDD)
    with pytest.raises(CodeError):
        judge(hits[::-1], traces, VDD)
    with pytest.raises(CodeError):
        judge(hits + [Hit(END + 1 * NS, "code", tf_of(1))], traces, VDD)
    with pytest.raises(CodeError):
        judge([Hit(200 * NS, "code")], traces, VDD)
    with pytest.raises(CodeError):
        judge([Hit(200 * NS, "missing")], traces, VDD)
    with pytest.raises(CodeError):
        judge(hits, {name: trace for name, trace in traces.items() if name != "code3"}, VDD)


def test_judge_rejects_a_code_read_mid_edge():
    channel, hits = Channel(), [Hit(200 * NS, "code", tf_of(3))]
    channel.conversion(200 * NS, 3)
    with pytest.raises(WaveError):
        judge(hits, channel.traces(edge=20 * NS), VDD)


def repeat_verdicts(first, second):
    return [Verdict(Hit(1e-6, "code", 200e-12), first, (), 0, 0, None),
            Verdict(Hit(2e-6, "busy", 201e-12), second, (), 0, 1, None)]


def test_repeat_with_the_same_code_passes():
    assert changed_repeats(repeat_verdicts(6, 6)) == []


@pytest.mark.parametrize("first, second", [(6, 7), (7, 6), (6, None)])
def test_repeat_with_another_code_is_counted(first, second):
    assert len(changed_repeats(repeat_verdicts(first, second))) == 1


def test_repeat_without_a_plain_hit_raises():
    verdicts = [Verdict(Hit(1e-6, "code", 100e-12), 3, (), 0, 0, None),
                Verdict(Hit(2e-6, "busy", 200e-12), 6, (), 0, 1, None)]
    with pytest.raises(CodeError):
        changed_repeats(verdicts)
