import math

import numpy as np
import pytest

from garvi.codes import (LSB, PERIOD, SIGNALS, THRESHOLD, CodeError, Hit, Verdict, assess, bin_centre, bin_edge,
                         changed_repeats, code_errors, johnson_count, judge, right_codes)
from garvi.waves import WaveError

PS, NS = 1e-12, 1e-9
VDD = 1.2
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


# nominal bins and code errors

SWEEP_TF = [5 * PS] + [bin_centre(code) for code in range(1, 12)]
SWEEP_CODES = [1] + list(range(1, 12))


def test_bins_follow_the_nominal_lsb_and_threshold():
    assert LSB == pytest.approx(37.879 * PS, abs=0.001 * PS)
    assert bin_edge(11) == pytest.approx(PERIOD / 12 + 4.7 * PS)
    assert bin_centre(1) == pytest.approx(23.64 * PS, abs=0.01 * PS)


def test_a_bin_centre_allows_its_own_code_alone():
    for code in range(1, 16):
        assert right_codes(bin_centre(code)) == [code]


def test_near_an_edge_both_codes_are_right():
    assert right_codes(bin_edge(6) - 10 * PS) == [6, 7]
    assert right_codes(bin_edge(6) + 10 * PS) == [6, 7]
    assert right_codes(bin_edge(6) + 20 * PS) == [7]


def test_code_one_takes_the_bottom_of_the_step():
    assert right_codes(0.0) == [1]
    assert right_codes(5 * PS) == [1]
    assert right_codes(650 * PS) == []


def test_the_sweep_read_right_has_no_errors():
    assert code_errors(SWEEP_TF, SWEEP_CODES) == 0


@pytest.mark.parametrize("index, step", [(4, 1), (4, -1), (11, 1), (11, -1), (1, 1)])
def test_a_code_one_off_at_a_bin_centre_is_an_error(index, step):
    codes = list(SWEEP_CODES)
    codes[index] += step
    assert code_errors(SWEEP_TF, codes) == 1


def test_stuck_codes_are_errors():
    assert code_errors(SWEEP_TF, [1] * 12) == 10
    assert code_errors(SWEEP_TF, [2] * 12) == 11


def test_a_doubled_lsb_is_an_error():
    codes = [max(1, math.ceil((tf - THRESHOLD) / (2 * LSB))) for tf in SWEEP_TF]
    assert codes[:4] == [1, 1, 1, 2]
    assert code_errors(SWEEP_TF, codes) == 10


def test_a_missing_code_is_an_error():
    assert code_errors(SWEEP_TF, SWEEP_CODES[:5] + [None] + SWEEP_CODES[6:]) == 1


@pytest.mark.parametrize("tf, codes", [([], []), ([10 * PS], [1, 2]), ([-10 * PS], [1]), ([np.nan], [1]),
                                       ([None], [1])])
def test_code_errors_reject_bad_input(tf, codes):
    with pytest.raises(CodeError):
        code_errors(tf, codes)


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


def every_outcome():
    channel, hits = Channel(), []
    hits.append(Hit(50 * NS, "locked"))
    for index, code in enumerate((1, 4, 11, 13)):
        time = (200 + 100 * index) * NS
        channel.conversion(time, code)
        hits.append(Hit(time, "code", bin_centre(code)))
    for time, flag in ((700 * NS, "overflow"), (800 * NS, "timeout"), (900 * NS, "orphan")):
        channel.conversion(time, 0, flag=flag)
        hits.append(Hit(time, flag))
    channel.conversion(1000 * NS, 7)
    channel.busy(1000 * NS, 1)
    hits.append(Hit(1000 * NS, "busy", bin_centre(7), 1))
    return channel, hits


def test_judge_passes_every_expected_outcome():
    channel, hits = every_outcome()
    verdicts = assess(hits, channel.traces(), VDD)
    assert [verdict.problem for verdict in verdicts] == [None] * len(hits)
    assert [verdict.code for verdict in verdicts[1:5]] == [1, 4, 11, 13]
    assert verdicts[-1].busy_before == 0 and verdicts[-1].busy_after == 1
    assert verdicts[1].rearm == pytest.approx(240 * NS, abs=0.1 * NS)


def test_judge_counts_codes_off_their_bin_either_way():
    channel, hits = every_outcome()
    for tf, errors in ((bin_centre(5), 1), (bin_centre(3), 1), (bin_edge(4) + 10 * PS, 0), (bin_edge(3) - 10 * PS, 0)):
        hits[2] = Hit(hits[2].time, "code", tf)
        assert judge(hits, channel.traces(), VDD) == errors


@pytest.mark.parametrize("index, outcome", [(0, "code"), (1, "locked"), (5, "timeout"), (6, "overflow"), (7, "code"),
                                            (8, "code"), (4, "busy")])
def test_judge_counts_a_wrong_outcome(index, outcome):
    channel, hits = every_outcome()
    hits[index] = Hit(hits[index].time, outcome, bin_centre(13) if outcome in ("code", "busy") else None,
                      int(outcome == "busy"))
    assert judge(hits, channel.traces(), VDD) == 1


def test_judge_counts_valid_inside_the_lock_wait():
    channel, hits = every_outcome()
    channel.conversion(hits[0].time - 45 * NS, 3)
    assert judge(hits, channel.traces(), VDD) == 1


def test_judge_counts_a_channel_left_disarmed():
    channel, hits = Channel(), [Hit(200 * NS, "timeout"), Hit(300 * NS, "code", bin_centre(3))]
    channel.conversion(200 * NS, 0, flag="timeout", rearm=False)
    channel.conversion(300 * NS, 3)
    verdicts = assess(hits, channel.traces(), VDD)
    assert verdicts[0].problem == "channel not re-armed"
    assert verdicts[1].problem is None


def test_judge_counts_missing_and_doubled_valid():
    channel, hits = Channel(), [Hit(200 * NS, "code", bin_centre(3)), Hit(300 * NS, "code", bin_centre(5)), Hit(400 * NS, "code", bin_centre(8))]
    channel.conversion(200 * NS, 3)
    channel.conversion(300 * NS, 5, valid=False)
    channel.conversion(400 * NS, 8)
    channel.conversion(420 * NS, 8)
    assert [verdict.problem is None for verdict in assess(hits, channel.traces(), VDD)] == [True, False, False]


def test_judge_counts_a_garbled_code():
    channel, hits = Channel(), [Hit(200 * NS, "code", bin_centre(3)), Hit(300 * NS, "code", bin_centre(5))]
    channel.conversion(200 * NS, 3)
    channel.conversion(300 * NS, 5)
    channel.set("code6", 332 * NS, 1)
    assert judge(hits, channel.traces(), VDD) == 1


def test_judge_with_no_valid_code_counts_every_code_hit():
    channel, hits = Channel(), [Hit(200 * NS, "code", bin_centre(3)), Hit(300 * NS, "code", bin_centre(5))]
    assert judge(hits, channel.traces(), VDD) == 2


def busy_channel(rise):
    channel = Channel()
    for index, code in enumerate((3, 7, 10)):
        channel.conversion((200 + 100 * index) * NS, code)
    channel.busy(300 * NS, rise)
    return channel


def test_judge_counts_a_busy_count_that_rises_on_a_plain_hit():
    hits = [Hit((200 + 100 * index) * NS, "code", bin_centre(code)) for index, code in enumerate((3, 7, 10))]
    verdicts = assess(hits, busy_channel(1).traces(), VDD)
    assert [verdict.problem is None for verdict in verdicts] == [True, False, True]
    assert "busy count went from 0 to 1" in verdicts[1].problem


@pytest.mark.parametrize("rise, expected, errors", [(1, 1, 0), (2, 2, 0), (1, 2, 1), (2, 1, 1), (0, 1, 1)])
def test_judge_counts_every_start_while_busy(rise, expected, errors):
    hits = [Hit(200 * NS, "code", bin_centre(3)), Hit(300 * NS, "busy", bin_centre(7), expected),
            Hit(400 * NS, "code", bin_centre(10))]
    assert judge(hits, busy_channel(rise).traces(), VDD) == errors


def test_a_hit_after_a_start_with_no_stop_must_time_out():
    channel, hits = Channel(), [Hit(200 * NS, "timeout", None, 1), Hit(300 * NS, "code", bin_centre(3))]
    channel.conversion(200 * NS, 0, flag="timeout")
    channel.busy(200 * NS, 1)
    channel.conversion(300 * NS, 3)
    assert judge(hits, channel.traces(), VDD) == 0

    channel, hits = Channel(), [Hit(200 * NS, "timeout", None, 1), Hit(300 * NS, "code", bin_centre(3))]
    channel.conversion(200 * NS, 7)
    channel.busy(200 * NS, 1)
    channel.conversion(300 * NS, 3)
    assert assess(hits, channel.traces(), VDD)[0].problem == "VALID with code 7"


@pytest.mark.parametrize("code, flag, valid, errors", [(8, None, True, 0), (9, None, True, 0), (5, None, True, 1),
                                                     (0, "orphan", False, 0), (8, None, False, 0)])
def test_a_start_as_arm_rises_gives_a_right_code_or_none(code, flag, valid, errors):
    channel, hits = Channel(), [Hit(200 * NS, "arming", 300 * PS), Hit(300 * NS, "code", bin_centre(3))]
    channel.conversion(200 * NS, code, flag=flag, valid=valid)
    channel.conversion(300 * NS, 3)
    assert judge(hits, channel.traces(), VDD) == errors


def test_judge_rejects_bad_input():
    channel, hits = every_outcome()
    traces = channel.traces()
    with pytest.raises(CodeError):
        judge([], traces, VDD)
    with pytest.raises(CodeError):
        judge(hits[::-1], traces, VDD)
    with pytest.raises(CodeError):
        judge(hits + [Hit(END + 1 * NS, "code", bin_centre(1))], traces, VDD)
    with pytest.raises(CodeError):
        judge([Hit(200 * NS, "code")], traces, VDD)
    with pytest.raises(CodeError):
        judge([Hit(200 * NS, "missing")], traces, VDD)
    with pytest.raises(CodeError):
        judge(hits, {name: trace for name, trace in traces.items() if name != "code3"}, VDD)
    with pytest.raises(CodeError):
        judge([Hit(200 * NS, "busy", bin_centre(3))], traces, VDD)
    with pytest.raises(CodeError):
        judge([Hit(200 * NS, "code", bin_centre(3), 1)], traces, VDD)
    with pytest.raises(CodeError):
        judge([Hit(200 * NS, "timeout", None, -1)], traces, VDD)


def test_judge_rejects_a_code_read_mid_edge():
    channel, hits = Channel(), [Hit(200 * NS, "code", bin_centre(3))]
    channel.conversion(200 * NS, 3)
    with pytest.raises(WaveError):
        judge(hits, channel.traces(edge=20 * NS), VDD)


def repeat_verdicts(first, second):
    return [Verdict(Hit(1e-6, "code", 200e-12), first, (), 0, 0, None, None),
            Verdict(Hit(2e-6, "busy", 201e-12, 1), second, (), 0, 1, None, None)]


def test_repeat_with_the_same_code_passes():
    assert changed_repeats(repeat_verdicts(6, 6)) == []


@pytest.mark.parametrize("first, second", [(6, 7), (7, 6), (6, None)])
def test_repeat_with_another_code_is_counted(first, second):
    assert len(changed_repeats(repeat_verdicts(first, second))) == 1


def test_repeat_without_a_plain_hit_raises():
    verdicts = [Verdict(Hit(1e-6, "code", 100e-12), 3, (), 0, 0, None, None),
                Verdict(Hit(2e-6, "busy", 200e-12, 1), 6, (), 0, 1, None, None)]
    with pytest.raises(CodeError):
        changed_repeats(verdicts)
