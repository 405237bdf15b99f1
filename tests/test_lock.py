import numpy as np
import pytest

from garvi.lock import PERIOD, LockError, largest_shift, line_delays, line_lock, lock_figures, lock_wait_ratio

PS, NS = 1e-12, 1e-9
VDD = 1.2
EDGE = 50 * PS


def edge_times(delays, first=50 * NS):
    starts = first + PERIOD * np.arange(len(delays))
    return starts, starts + np.asarray(delays)


def pulses(rises, width, end):
    """A trace of VDD pulses with linear edges, rising at each of rises."""
    time, value = [0.0], [0.0]
    for rise in rises:
        time += [rise, rise + EDGE, rise + width, rise + width + EDGE]
        value += [0.0, VDD, VDD, 0.0]
    time.append(end)
    value.append(0.0)
    return np.array(time), np.array(value)


def line_and_last(delays, last_width=2.5 * NS):
    starts, ends = edge_times(delays)
    end = ends[-1] + 10 * NS
    line = pulses(starts, 2.5 * NS, end)
    last = pulses(ends, last_width, end)
    grid = np.union1d(line[0], last[0])
    return grid, np.interp(grid, *line), np.interp(grid, *last)


# figures from delays

def test_a_step_into_lock():
    delays = [4 * NS] * 30 + [PERIOD + 3 * PS] * 30
    at, _ = edge_times(delays)
    lock = lock_figures(at[:60] + delays, delays)
    assert lock.time == pytest.approx(at[30] + delays[30])
    assert lock.phase_error == pytest.approx(3 * PS)
    assert lock.overshoot == pytest.approx(0.0, abs=1e-15)
    assert lock.settled == pytest.approx(PERIOD + 3 * PS)


def test_overshoot_from_below():
    delays = [4 * NS] * 10 + [PERIOD + 50 * PS] * 5 + [PERIOD + 3 * PS] * 40
    starts, ends = edge_times(delays)
    lock = lock_figures(ends, delays)
    assert lock.overshoot == pytest.approx(47 * PS)
    assert lock.time == pytest.approx(ends[15])


def test_overshoot_from_above():
    delays = [6 * NS] * 10 + [PERIOD - 10 * PS] * 5 + [PERIOD - 3 * PS] * 30
    starts, ends = edge_times(delays)
    lock = lock_figures(ends, delays)
    assert lock.overshoot == pytest.approx(7 * PS)
    assert lock.phase_error == pytest.approx(3 * PS)
    assert lock.time == pytest.approx(ends[10])


def test_phase_error_is_a_magnitude_of_either_sign():
    for sign in (1, -1):
        delays = [4 * NS] * 10 + [PERIOD + sign * 8 * PS] * 40
        _, ends = edge_times(delays)
        assert lock_figures(ends, delays).phase_error == pytest.approx(8 * PS)


@pytest.mark.parametrize("delays", [
    [4 * NS] * 30 + [PERIOD + 20 * PS] * 30,
    [4 * NS] * 50 + [PERIOD] * 10,
    [PERIOD] * 30,
])
def test_a_line_that_never_locks_or_too_short_a_run_fails(delays):
    _, ends = edge_times(delays)
    with pytest.raises(LockError):
        lock_figures(ends, delays)


@pytest.mark.parametrize("at, delay", [
    (np.arange(50.0), [PERIOD] * 49),
    (np.arange(50.0), [PERIOD] * 49 + [np.nan]),
    (np.arange(50.0)[::-1], [PERIOD] * 50),
])
def test_garbled_delays_fail(at, delay):
    with pytest.raises(LockError):
        lock_figures(at, delay)


# delays from waveforms

def test_line_delays_pair_each_rising_edge():
    delays = [3 * NS + index * 40 * PS for index in range(60)]
    time, line, last = line_and_last(delays, last_width=1 * NS)
    at, measured = line_delays(time, line, last, 0.5 * VDD, 45 * NS)
    assert measured == pytest.approx(delays, abs=0.01 * PS)
    assert at == pytest.approx(edge_times(delays)[1] + EDGE / 2, abs=0.01 * PS)


def test_swapped_line_and_tap_do_not_give_the_delays():
    delays = [3 * NS] * 60
    time, line, last = line_and_last(delays)
    with pytest.raises(LockError):
        line_lock(time, last, line, 0.5 * VDD, 45 * NS)
    _, measured = line_delays(time, last, line, 0.5 * VDD, 45 * NS)
    assert measured == pytest.approx([2 * NS] * measured.size, abs=0.01 * PS)


def test_line_lock_from_waveforms():
    delays = [4 * NS] * 20 + [PERIOD + 30 * PS] * 3 + [PERIOD + 2 * PS] * 40
    time, line, last = line_and_last(delays)
    lock = line_lock(time, line, last, 0.5 * VDD, 45 * NS)
    assert lock.time == pytest.approx(edge_times(delays)[1][23] + EDGE / 2, abs=0.01 * PS)
    assert lock.phase_error == pytest.approx(2 * PS, abs=0.01 * PS)
    assert lock.overshoot == pytest.approx(28 * PS, abs=0.01 * PS)


def test_a_jump_of_a_period_is_a_lost_edge():
    delays = [4 * NS] * 10 + [PERIOD + 2 * PS] * 10 + [2 * PERIOD + 2 * PS] * 40
    _, ends = edge_times(delays)
    with pytest.raises(LockError, match="lost or added"):
        lock_figures(ends, delays)


def test_an_edge_lost_at_the_last_tap_breaks_the_lock():
    delays = [4 * NS] * 10 + [PERIOD + 2 * PS] * 50
    starts, ends = edge_times(delays)
    end = ends[-1] + 10 * NS
    line = pulses(starts, 2.5 * NS, end)
    last = pulses(np.delete(ends, 30), 2.5 * NS, end)
    grid = np.union1d(line[0], last[0])
    with pytest.raises(LockError):
        line_lock(grid, np.interp(grid, *line), np.interp(grid, *last), 0.5 * VDD, 45 * NS)


def test_a_silent_line_fails():
    time = np.linspace(0, 400 * NS, 100)
    with pytest.raises(LockError):
        line_delays(time, np.zeros_like(time), np.zeros_like(time), 0.5 * VDD, 45 * NS)


# lock wait

@pytest.mark.parametrize("locks", [[300 * NS, 400 * NS], [400 * NS, 300 * NS]])
def test_lock_wait_ratio_takes_the_later_lock(locks):
    assert lock_wait_ratio(500 * NS, locks) == pytest.approx(1.25)


@pytest.mark.parametrize("wait, locks", [(500 * NS, []), (500 * NS, [np.nan, 300 * NS]), (0.0, [300 * NS]),
                                         (500 * NS, [0.0]), (np.inf, [300 * NS])])
def test_lock_wait_ratio_rejects_bad_input(wait, locks):
    with pytest.raises(LockError):
        lock_wait_ratio(wait, locks)


# hits

def test_largest_shift_takes_either_sign_after_the_first_hit():
    at = np.arange(10.0)
    delay = PERIOD + np.array([0, 40, 0, 0, 0, 6, -9, 4, 0, 0]) * PS
    assert largest_shift(at, delay, PERIOD, 3.0) == pytest.approx(9 * PS)
    assert largest_shift(at, -delay + 2 * PERIOD, PERIOD, 3.0) == pytest.approx(9 * PS)
    assert largest_shift(at, delay, PERIOD + 2 * PS, 3.0) == pytest.approx(11 * PS)


@pytest.mark.parametrize("at, delay, since", [(np.arange(5.0), [PERIOD] * 5, 10.0), (np.arange(5.0), [PERIOD] * 4, 1.0),
                                              (np.arange(5.0), [PERIOD] * 4 + [np.nan], 1.0)])
def test_largest_shift_rejects_bad_input(at, delay, since):
    with pytest.raises(LockError):
        largest_shift(at, delay, PERIOD, since)
