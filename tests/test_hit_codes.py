import importlib.util
from pathlib import Path

import numpy as np
import pytest

from garvi.codes import SIGNALS, Hit, Verdict, bin_centre

PS, NS = 1e-12, 1e-9
VDD = 1.2
EDGE = 50 * PS

spec = importlib.util.spec_from_file_location("hit_codes", Path(__file__).parents[1] / "benches" / "hit_codes.py")
hit_codes = importlib.util.module_from_spec(spec)
spec.loader.exec_module(hit_codes)
Case = hit_codes.Case


def trace(rises, end=1000 * NS, width=0.5 * NS):
    time, value = [0.0], [0.0]
    for rise in sorted(rises):
        time += [rise - EDGE / 2, rise + EDGE / 2, rise + width, rise + width + EDGE]
        value += [0.0, VDD, VDD, 0.0]
    time.append(end)
    value.append(0.0)
    return np.array(time), np.array(value)


def record(starts, stops):
    return {"start": trace(starts), "stop": trace(stops)}


SCHEDULE = [Case("code"), Case("busy", starts=2, stops=2), Case("timeout", starts=2, stops=1)]


def test_hits_group_starts_by_the_schedule():
    hits = hits_of([100 * NS, 200 * NS, 201 * NS, 300 * NS, 320 * NS], [100.2 * NS, 200.3 * NS, 201.3 * NS, 320.4 * NS])
    assert [hit.time for hit in hits] == pytest.approx([100 * NS, 200 * NS, 300 * NS])
    assert [hit.outcome for hit in hits] == ["code", "busy", "timeout"]
    assert hits[0].tf == pytest.approx(200 * PS)
    assert hits[1].tf == pytest.approx(300 * PS)
    assert hits[2].tf is None
    assert [hit.extra_starts for hit in hits] == [0, 1, 1]


def hits_of(starts, stops):
    return hit_codes.hits_of(record(starts, stops), VDD, SCHEDULE)


@pytest.mark.parametrize("starts, stops", [
    ([100 * NS, 200 * NS, 201 * NS, 300 * NS], [100.2 * NS, 200.3 * NS, 201.3 * NS, 320.4 * NS]),
    ([100 * NS, 200 * NS, 201 * NS, 300 * NS, 320 * NS], [100.2 * NS, 200.3 * NS, 320.4 * NS]),
    ([100 * NS, 200 * NS, 201 * NS, 300 * NS, 320 * NS], [99.8 * NS, 200.3 * NS, 201.3 * NS, 320.4 * NS]),
    ([100 * NS, 200 * NS, 201 * NS, 300 * NS, 320 * NS], [100.2 * NS, 200.3 * NS, 201.3 * NS, 300.4 * NS, 320.4 * NS]),
])
def test_hits_that_do_not_match_the_schedule_fail(starts, stops):
    with pytest.raises(hit_codes.BenchError):
        hits_of(starts, stops)


def test_a_stop_before_its_start_does_not_give_a_negative_tf():
    with pytest.raises(hit_codes.BenchError):
        hits_of([100.2 * NS, 200 * NS, 201 * NS, 300 * NS, 320 * NS], [100 * NS, 200.3 * NS, 201.3 * NS, 320.4 * NS])


@pytest.mark.parametrize("delay, ok", [(0.2 * NS, True), (0.12 * NS, True), (0.05 * NS, False), (0.4 * NS, False)])
def test_the_arming_case_checks_its_own_timing(delay, ok):
    hit = Hit(551 * NS + delay, "arming", 300 * PS)
    problem = hit_codes.arming_problem(hit, np.array([100 * NS, 551 * NS, 600 * NS]))
    assert (problem is None) == ok


def test_the_arming_case_needs_an_arm_edge_before_it():
    hit = Hit(551.2 * NS, "arming", 300 * PS)
    assert hit_codes.arming_problem(hit, np.array([600 * NS])) is not None


def sweep_verdict(time, tf, rearm, code=1, flags=()):
    return Verdict(Hit(time, "code", tf), code, flags, 0, 0, rearm, None)


def test_dead_time_is_taken_at_the_largest_tf_in_either_order():
    low, high = sweep_verdict(100 * NS, 60 * PS, 126 * NS), sweep_verdict(200 * NS, 400 * PS, 241 * NS)
    assert hit_codes.top_dead_time([low, high]) == pytest.approx(41 * NS)
    assert hit_codes.top_dead_time([high, low]) == pytest.approx(41 * NS)
    assert hit_codes.top_dead_time([low, sweep_verdict(200 * NS, 400 * PS, None)]) is None
    assert hit_codes.top_dead_time([low, sweep_verdict(200 * NS, 400 * PS, 201 * NS, None, ("orphan",))]) is None
    with pytest.raises(hit_codes.BenchError):
        hit_codes.top_dead_time([])


# the whole bench's post script on written records

RSTN, ARMED, HITS = 40 * NS, 551 * NS, (600 * NS, 700 * NS, 800 * NS)
CODES = (2, 6, 11)


def johnson_bits(count):
    state = [0] * 8
    for _ in range(count):
        state = [1 - state[7]] + state[:7]
    return state


def steps(changes, end):
    """A trace that moves to each (time, level) with a 50 ps edge."""
    time, value, level = [0.0], [0.0], 0
    for at, new in sorted(changes):
        time += [at, at + EDGE]
        value += [level * VDD, new * VDD]
        level = new
    time.append(end)
    value.append(level * VDD)
    return np.array(time), np.array(value)


def line_pair(delays, end):
    starts = 50 * NS + 5 * NS * np.arange(len(delays))
    return trace(starts, end, 2.5 * NS), trace(starts + np.asarray(delays), end, 2.5 * NS)


def write(path, traces):
    grid = np.unique(np.round(np.concatenate([time for time, _ in traces]), 15))
    columns = []
    for time, value in traces:
        columns += [grid, np.interp(grid, time, value)]
    np.savetxt(path, np.column_stack(columns), fmt="%.9e")


def whole_records(folder, codes=CODES, line_delay=None, armed=ARMED):
    end = 1000 * NS
    tfs = [bin_centre(code) for code in CODES]
    changes = {name: [] for name in SIGNALS}
    arm = [(armed, 1)]
    for time, code in zip(HITS, codes):
        arm += [(time + 30 * NS, 0), (time + 40 * NS, 1)]
        changes["valid"] += [(time + 30 * NS, 1), (time + 40 * NS, 0)]
        for bit, level in enumerate(johnson_bits(code)):
            changes[f"code{bit}"].append((time + 30 * NS, level))
    changes["arm"] = arm
    write(folder / "logic.txt", [steps(changes[name], end) for name in SIGNALS])
    write(folder / "hits.txt", [trace(HITS, end), trace([time + tf for time, tf in zip(HITS, tfs)], end),
                                steps([(RSTN, 1)], end), steps(arm, end)])

    # both lines approach one period from 100 ps short and stay within 15 ps from the 19th edge
    count = np.arange(180)
    delays = 5 * NS - 100 * PS * np.exp(-count / 10) if line_delay is None else line_delay(count)
    write(folder / "dlls.txt", [*line_pair(delays, end), *line_pair(delays, end)])


def run_whole(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setattr(hit_codes.sys, "argv", ["hit_codes.py", "whole"])
    status = hit_codes.main()
    lines = capsys.readouterr().out.splitlines()
    return status, dict(line.split(" = ") for line in lines if " = " in line)


def test_the_whole_post_script_reads_its_records(tmp_path, monkeypatch, capsys):
    whole_records(tmp_path)
    status, figures = run_whole(tmp_path, monkeypatch, capsys)
    assert status == 0
    assert set(figures) == {"code_errors", "dead_time_ns", "lock_wait_ns", "lock_wait_ratio",
                            *(f"dll{line}_{name}" for line in "12"
                              for name in ("lock_ns", "phase_error_ps", "overshoot_ps", "hit_shift_ps"))}
    assert int(figures["code_errors"]) == 0
    assert float(figures["dead_time_ns"]) == pytest.approx(40, abs=0.1)
    assert float(figures["lock_wait_ns"]) == pytest.approx(511, abs=0.1)
    assert float(figures["dll1_lock_ns"]) == pytest.approx(50 + 19 * 5 + 5, abs=0.1)
    assert float(figures["lock_wait_ratio"]) == pytest.approx(511 / 150, rel=1e-3)


def test_the_whole_post_script_counts_a_code_one_off(tmp_path, monkeypatch, capsys):
    whole_records(tmp_path, codes=(2, 7, 11))
    status, figures = run_whole(tmp_path, monkeypatch, capsys)
    assert status == 0 and int(figures["code_errors"]) == 1


def test_a_line_that_never_locks_leaves_its_figures_out(tmp_path, monkeypatch, capsys):
    whole_records(tmp_path, line_delay=lambda count: np.full(count.size, 5 * NS - 40 * PS))
    status, figures = run_whole(tmp_path, monkeypatch, capsys)
    assert status == 0 and int(figures["code_errors"]) == 0
    assert not any(name.startswith("dll") or name == "lock_wait_ratio" for name in figures)


def test_a_start_before_arm_rises_is_an_error_that_names_it(tmp_path, monkeypatch, capsys):
    whole_records(tmp_path, armed=HITS[0] + 1 * NS)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setattr(hit_codes.sys, "argv", ["hit_codes.py", "whole"])
    assert hit_codes.main() == 0
    out = capsys.readouterr().out
    assert "code_errors = 1" in out and out.count("arm was low") == 1


@pytest.mark.parametrize("name", ["hits.txt", "logic.txt", "dlls.txt"])
def test_a_missing_or_garbled_record_fails_with_no_figures(tmp_path, monkeypatch, capsys, name):
    whole_records(tmp_path)
    (tmp_path / name).unlink()
    assert run_whole(tmp_path, monkeypatch, capsys) == (1, {})
    (tmp_path / name).write_text((Path(__file__).parent / "cases" / "wrdata_text.txt").read_text())
    assert run_whole(tmp_path, monkeypatch, capsys) == (1, {})
