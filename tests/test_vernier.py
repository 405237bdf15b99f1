import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

BENCHES = Path(__file__).parents[1] / "benches"
sys.path.insert(0, str(BENCHES))
spec = importlib.util.spec_from_file_location("vernier", BENCHES / "vernier.py")
vernier = importlib.util.module_from_spec(spec)
spec.loader.exec_module(vernier)
Bench, BenchError = vernier.Bench, vernier.BenchError

PS, NS = 1e-12, 1e-9
START = vernier.START_AT


def flat(value, end=10 * NS):
    time = np.linspace(0, end, 1001)
    return time, np.full_like(time, value)


def bump(base, height, at, end=10 * NS):
    time, value = flat(base, end)
    value[(time > at) & (time < at + 0.2 * NS)] += height
    return time, value


def result(biases, done=8 * NS):
    return {"biases": biases, "done": np.array([done]) if done is not None else np.array([])}


# bias disturbance

def test_disturbance_is_the_largest_excursion_after_the_start_edge():
    biases = {"vc1": bump(0.5, 0.3e-3, 3 * NS), "vbp1": bump(0.6, -0.7e-3, 4 * NS),
              "vc2": flat(0.48), "vbp2": bump(0.58, 0.1e-3, 2 * NS)}
    found = Bench.disturbance(result(biases))
    assert found["vc1"] == pytest.approx(0.3e-3)
    assert found["vbp1"] == pytest.approx(0.7e-3)
    assert found["vc2"] == pytest.approx(0)
    assert found["vbp2"] == pytest.approx(0.1e-3)


def test_disturbance_picks_the_larger_of_two_excursions_in_either_order():
    for first, second in ((0.2e-3, -0.5e-3), (-0.5e-3, 0.2e-3)):
        time, value = flat(0.5)
        value[(time > 3 * NS) & (time < 3.2 * NS)] += first
        value[(time > 5 * NS) & (time < 5.2 * NS)] += second
        found = Bench.disturbance(result({"vc1": (time, value)}))
        assert found["vc1"] == pytest.approx(0.5e-3)


def test_disturbance_ignores_what_comes_before_start_and_after_done():
    biases = {"vc1": bump(0.5, 2e-3, START - 0.5 * NS), "vc2": bump(0.5, 2e-3, 8.5 * NS)}
    found = Bench.disturbance(result(biases, done=8 * NS))
    assert found["vc1"] == pytest.approx(0) and found["vc2"] == pytest.approx(0)


def test_disturbance_refuses_a_run_that_ends_before_the_start_edge():
    time = np.linspace(0, 0.5 * START, 11)
    with pytest.raises(BenchError):
        Bench.disturbance(result({"vc1": (time, np.full_like(time, 0.5))}))


# supply figures

def test_static_current_is_a_mean_over_time_not_over_samples():
    # a dense cluster of samples at a high current must not outweigh a long stretch at a low one
    end = vernier.CLEAR_UNTIL
    quiet = np.concatenate((np.linspace(0.1 * NS, end, 5), [0.2999 * NS, 0.3011 * NS]))
    spike = np.linspace(0.30 * NS, 0.301 * NS, 200)
    time = np.sort(np.concatenate((quiet, spike)))
    current = np.where((time >= 0.30 * NS) & (time <= 0.301 * NS), -1e-3, -10e-6)
    bench = Bench.__new__(Bench)
    found = bench.static_current({"supply": (time, current)})
    span = end - 0.1 * NS
    assert found == pytest.approx(10e-6 + 1e-3 * 0.001 * NS / span, rel=0.05)


def test_static_current_needs_samples_while_clear_is_high():
    bench = Bench.__new__(Bench)
    with pytest.raises(BenchError):
        bench.static_current({"supply": (np.array([START, 2 * START]), np.array([-1e-6, -1e-6]))})


def test_energy_is_the_supply_charge_times_vdd_from_start_to_done():
    bench = Bench.__new__(Bench)
    bench.vdd = 1.2
    time = np.linspace(0, 10 * NS, 10001)
    current = np.where(time > START, -2e-3, 0.0)
    found = bench.energy({"supply": (time, current), "done": np.array([START + 5 * NS])})
    assert found == pytest.approx(1.2 * 2e-3 * 5 * NS, rel=1e-3)


# code and lags

def test_code_counts_slow_passages_up_to_done():
    slow = np.array([1, 2.5, 4, 5.5]) * NS
    assert Bench.code({"slow": slow, "done": np.array([4.3 * NS])}) == 3
    assert Bench.code({"slow": slow, "done": np.array([1.2 * NS])}) == 1
    assert Bench.code({"slow": slow, "done": np.array([])}) is None


def test_lags_take_fast_less_slow_and_refuse_unpaired_edges():
    slow = np.array([1, 2.5, 4]) * NS
    fast = slow + np.array([80, 42, 4]) * PS
    assert Bench.lags({"slow": slow, "fast": fast}, 3) / PS == pytest.approx([80, 42, 4])
    with pytest.raises(BenchError):
        Bench.lags({"slow": slow, "fast": fast[:2]}, 3)
    with pytest.raises(BenchError):
        Bench.lags({"slow": slow, "fast": slow + 1.4 * NS}, 3)


# bisection of a code boundary

class Coder:
    """Stands in for the core: the code is the ceiling of (Tf - offset) / lsb."""

    def __init__(self, offset, lsb):
        self.offset, self.lsb, self.runs = offset, lsb, 0

    def conversion(self, bias, tf, stop_time, name, step="2p", stop_at_done=True):
        self.runs += 1
        code = max(1, int(np.ceil((tf - self.offset) / self.lsb)))
        slow = np.arange(1, 20) * 1.5 * NS
        return {"slow": slow, "done": np.array([slow[code - 1] + 0.1 * NS]), "fingerprint": np.zeros(4)}

    def check_fingerprint(self, result, reference, name):
        pass

    code = staticmethod(Bench.code)


@pytest.mark.parametrize("below", [1, 11])
def test_bisection_finds_the_boundary_within_its_resolution(below):
    core = Coder(offset=4.7 * PS, lsb=37.9 * PS)
    edge = 4.7 * PS + below * 37.9 * PS
    found = vernier.bisect(core, None, None, edge - 10 * PS, edge + 6 * PS, 6, below, 30 * NS, "b")
    assert abs(found - edge) < 16 * PS / 2 ** 6
    assert core.runs == 6


def test_bisection_refuses_a_window_that_misses_the_boundary():
    core = Coder(offset=4.7 * PS, lsb=37.9 * PS)
    with pytest.raises(BenchError):
        vernier.bisect(core, None, None, 100 * PS, 110 * PS, 4, 1, 30 * NS, "b")


# delay line trim

class Lines:
    """Stands in for the line deck: log delay falls linearly with vc, through one period at vc0."""

    def __init__(self, vc0, slope):
        self.vc0, self.slope, self.runs = np.array(vc0), np.array(slope), []

    def __call__(self, vc1, vc2, vbp, tag):
        self.runs.append((vc1, vc2))
        return vernier.PERIOD * np.exp(self.slope * (np.array([vc1, vc2]) - self.vc0)), (0.6, 0.6)


def trimming_bench(lines):
    bench = Bench.__new__(Bench)
    bench.vdd = 1.2
    bench.line_delays = lines
    return bench


def test_trim_meets_each_target_from_a_wrong_slope():
    lines = Lines((0.49, 0.47), (-4.4, -5.0))
    bench = trimming_bench(lines)
    target = vernier.PERIOD + np.array([-1.5, 3.4]) * PS
    vc, delays, _, _ = bench.trim_to(target, np.array([0.5, 0.46]), np.array([-2.2, -10.0]), None, "t")
    assert np.all(np.abs(delays - target) < vernier.TRIM_TOLERANCE)
    expected = np.array([0.49, 0.47]) + np.log(target / vernier.PERIOD) / np.array([-4.4, -5.0])
    assert vc == pytest.approx(expected, abs=2e-5)


def test_trim_does_not_rerun_the_delays_it_is_given():
    lines = Lines((0.49, 0.47), (-4.4, -5.0))
    bench = trimming_bench(lines)
    known = np.array([vernier.PERIOD, vernier.PERIOD])
    bench.trim_to(known + 0.1 * PS, np.array([0.49, 0.47]), np.array([-4.4, -5.0]), None, "t", known=known)
    assert lines.runs == []
    target = known - 3 * PS
    vc, delays, _, _ = bench.trim_to(target, np.array([0.49, 0.47]), np.array([-4.4, -5.0]), None, "t", known=known)
    assert len(lines.runs) == 1 and lines.runs[0] != (0.49, 0.47)
    assert np.all(np.abs(delays - target) < vernier.TRIM_TOLERANCE)


def test_trim_refuses_a_delay_that_rises_with_vc():
    bench = trimming_bench(Lines((0.49, 0.47), (4.4, 5.0)))
    with pytest.raises(BenchError):
        bench.trim_to(np.array([vernier.PERIOD] * 2), np.array([0.5, 0.48]), np.array([-4.4, -5.0]), None, "t")


# eleventh edge from the lag at passage 11

class Lagger:
    """Stands in for the core: the lag at passage k is Tf less offset less k gains, and the arbiter decides
    on the first passage whose lag is below its threshold at that passage."""

    def __init__(self, offset, gains, thresholds):
        self.offset, self.gains, self.thresholds, self.runs = offset, np.array(gains), np.array(thresholds), []

    def conversion(self, bias, tf, stop_time, name, step="2p", stop_at_done=True):
        self.runs.append(tf)
        lag = tf - self.offset - np.concatenate(([0], np.cumsum(self.gains)))
        fired = np.nonzero(lag < self.thresholds)[0]
        passages = fired[0] + 1 if fired.size else lag.size
        slow = np.arange(1, passages + 1) * 1.5 * NS
        done = np.array([slow[fired[0]] + 0.3 * NS]) if fired.size else np.array([])
        return {"slow": slow, "fast": slow + lag[:passages], "done": done, "fingerprint": np.zeros(4)}

    def check_fingerprint(self, result, reference, name):
        pass

    code = staticmethod(Bench.code)
    lags = staticmethod(Bench.lags)


def test_lag_threshold_lies_between_decided_and_passed_lags():
    record = [(1, 1.4 * PS), (None, 13.2 * PS), (None, 7.4 * PS), (1, 4.4 * PS), (2, 5.9 * PS)]
    assert vernier.lag_threshold(record, 1) == pytest.approx(5.15 * PS)
    with pytest.raises(BenchError):
        vernier.lag_threshold([(1, 1.4 * PS), (1, 4.4 * PS)], 1)
    with pytest.raises(BenchError):
        vernier.lag_threshold([(1, 6 * PS), (None, 4 * PS)], 1)


def test_edge_from_the_lag_meets_the_boundary_in_two_runs():
    gains = 36 * PS + np.linspace(-2, 2, 14) * PS
    core = Lagger(40 * PS, gains, np.full(15, 4.8 * PS))
    edge = 40 * PS + np.sum(gains[:10]) + 4.8 * PS
    found = vernier.edge_by_lag(core, None, None, edge - 11 * PS, 4.8 * PS, 11, 2, 30 * NS, "e")
    assert found == pytest.approx(edge, abs=0.01 * PS)
    assert len(core.runs) == 2


@pytest.mark.parametrize("shift", [-1.5 * PS, 1.5 * PS])
def test_edge_from_the_lag_stays_within_the_codes_it_saw(shift):
    # the arbiter decides on passage 11 at another lag than on passage 1, in either direction
    gains = np.full(14, 36 * PS)
    thresholds = np.full(15, 4.8 * PS)
    thresholds[10] += shift
    core = Lagger(40 * PS, gains, thresholds)
    edge = 40 * PS + np.sum(gains[:10]) + thresholds[10]
    found = vernier.edge_by_lag(core, None, None, edge - 11 * PS, 4.8 * PS, 11, 2, 30 * NS, "e")
    assert abs(found - edge) <= abs(shift) + 0.01 * PS
    below = [tf for tf in core.runs if tf < edge]
    above = [tf for tf in core.runs if tf >= edge]
    assert all(found >= tf for tf in below) and all(found <= tf for tf in above)


def test_edge_from_the_lag_gives_way_where_the_run_ends_early():
    core = Lagger(40 * PS, np.full(14, 36 * PS), np.full(15, 4.8 * PS))
    assert vernier.edge_by_lag(core, None, None, 300 * PS, 4.8 * PS, 11, 2, 30 * NS, "e") is None
