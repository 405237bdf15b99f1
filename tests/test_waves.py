from pathlib import Path

import numpy as np
import pytest

from garvi.waves import WaveError, crossings, logic_levels, read_wrdata

CASES = Path(__file__).parent / "cases"


# wrdata reader

def test_read_wrdata_splits_vector_pairs():
    traces = read_wrdata(CASES / "wrdata_two_vectors.txt", ["up", "down"])
    time, up = traces["up"]
    assert time == pytest.approx([0, 1e-10, 2e-10, 3e-10, 4e-10])
    assert up == pytest.approx([0, 0, 1.2, 1.2, 0])
    assert traces["down"][1] == pytest.approx([1.2, 1.2, 0, 0, 1.2])


@pytest.mark.parametrize("case", ["wrdata_short_row.txt", "wrdata_text.txt", "wrdata_nan.txt", "wrdata_empty.txt", "absent.txt"])
def test_read_wrdata_rejects_bad_files(case):
    with pytest.raises(WaveError):
        read_wrdata(CASES / case, ["up", "down"])


def test_read_wrdata_rejects_wrong_vector_count():
    with pytest.raises(WaveError):
        read_wrdata(CASES / "wrdata_two_vectors.txt", ["up"])
    with pytest.raises(WaveError):
        read_wrdata(CASES / "wrdata_two_vectors.txt", ["up", "down", "extra"])


# crossings

def triangle():
    return np.array([0.0, 1.0, 2.0, 3.0, 4.0]), np.array([0.0, 1.2, 0.0, 1.2, 0.0])


def test_crossings_interpolate_each_edge():
    time, value = triangle()
    assert crossings(time, value, 0.3, "rise") == pytest.approx([0.25, 2.25])
    assert crossings(time, value, 0.3, "fall") == pytest.approx([1.75, 3.75])
    assert crossings(time, value, 0.9, "rise") == pytest.approx([0.75, 2.75])


def test_crossings_on_a_file():
    time, up = read_wrdata(CASES / "wrdata_two_vectors.txt", ["up", "down"])["up"]
    assert crossings(time, up, 0.6, "rise") == pytest.approx([1.5e-10])
    assert crossings(time, up, 0.6, "fall") == pytest.approx([3.5e-10])


def test_crossings_none_found_is_empty():
    time, value = triangle()
    assert crossings(time, value, 2.0, "rise").size == 0


@pytest.mark.parametrize("time, value, edge", [
    ([0.0, 1.0, 1.0], [0.0, 1.0, 0.0], "rise"),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0], "rise"),
    ([0.0, 1.0], [0.0, 1.0, 0.0], "rise"),
    ([0.0], [0.0], "rise"),
    ([0.0, 1.0, 2.0], [0.0, np.nan, 0.0], "rise"),
    ([0.0, 1.0, 2.0], [0.0, 1.0, 0.0], "up"),
])
def test_crossings_reject_bad_input(time, value, edge):
    with pytest.raises(WaveError):
        crossings(time, value, 0.5, edge)


# logic levels

def test_logic_levels_split_at_half_supply():
    time, value = [0.0, 1.0, 1.1, 3.0], [0.0, 0.0, 1.2, 1.2]
    assert logic_levels(time, value, [0.5, 2.0, 3.0], 1.2).tolist() == [0, 1, 1]


def test_logic_levels_follow_the_supply():
    time, value = [0.0, 1.0], [0.2, 0.2]
    assert logic_levels(time, value, [0.5], 0.22).tolist() == [1]
    assert logic_levels(time, value, [0.5], 1.2).tolist() == [0]


@pytest.mark.parametrize("at, vdd", [([1.05], 1.2), ([-0.1], 1.2), ([3.5], 1.2), ([0.5], 0.0), ([np.nan], 1.2)])
def test_logic_levels_reject_unsettled_or_outside(at, vdd):
    with pytest.raises(WaveError):
        logic_levels([0.0, 1.0, 1.1, 3.0], [0.0, 0.0, 1.2, 1.2], at, vdd)
