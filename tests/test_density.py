import numpy as np
import pytest

from garvi.density import (DensityError, bin_edges, code_density, density_widths, dnl, filtered_widths, largest,
                           linearity, uniform_hits)

PS = 1e-12
TAU1 = 5e-9 / 12


# bin edges

def test_edges_of_equal_decrements():
    edges = bin_edges([38 * PS] * 12, 2 * PS, TAU1)
    assert edges[0] == 0
    assert edges[1:-1] / PS == pytest.approx(2 + 38 * np.arange(1, 11))
    assert edges[-1] == TAU1
    assert np.diff(edges)[-1] / PS == pytest.approx(416.6667 - 382, abs=1e-3)


def test_threshold_moves_the_first_edge_by_its_sign():
    assert bin_edges([38 * PS] * 12, -3 * PS, TAU1)[1] / PS == pytest.approx(35)
    assert bin_edges([38 * PS] * 12, 3 * PS, TAU1)[1] / PS == pytest.approx(41)


def test_edges_add_decrements_in_cycle_order():
    decrements = [30 * PS, 50 * PS] + [40 * PS] * 10
    assert bin_edges(decrements, 0, TAU1)[1:3] / PS == pytest.approx([30, 80])
    assert bin_edges(decrements[1::-1] + decrements[2:], 0, TAU1)[1:3] / PS == pytest.approx([50, 80])


def test_edge_landing_on_tau1_leaves_no_empty_bin():
    edges = bin_edges([TAU1 / 10] * 12, 0, TAU1)
    assert edges.size == 11
    assert np.all(np.diff(edges) > 0)


@pytest.mark.parametrize("decrements, threshold, tau1", [
    ([], 0, TAU1),
    ([38 * PS] * 5, 0, TAU1),
    ([38 * PS, -1 * PS] + [38 * PS] * 11, 0, TAU1),
    ([38 * PS, 0] + [38 * PS] * 11, 0, TAU1),
    ([38 * PS] * 12, -40 * PS, TAU1),
    ([38 * PS] * 12, np.nan, TAU1),
    ([38 * PS] * 12, 0, -TAU1),
    ([[38 * PS] * 12], 0, TAU1),
])
def test_edges_reject_bad_input(decrements, threshold, tau1):
    with pytest.raises(DensityError):
        bin_edges(decrements, threshold, tau1)


# code density

def test_uniform_hits_fill_the_step():
    hits = uniform_hits(TAU1, 4)
    assert hits == pytest.approx(TAU1 * np.array([0.125, 0.375, 0.625, 0.875]))


def test_code_density_matches_bin_widths():
    edges = bin_edges([38 * PS] * 12, 2 * PS, TAU1)
    counts = code_density(edges, uniform_hits(TAU1, 41667))
    assert counts.sum() == 41667
    assert density_widths(counts, TAU1) == pytest.approx(np.diff(edges), abs=0.02 * PS)


def test_code_density_counts_each_bin():
    edges = np.array([0, 10, 30, 40.0])
    assert code_density(edges, [0, 5, 10, 29.9, 30, 39.9]).tolist() == [2, 2, 2]


@pytest.mark.parametrize("hits", [[-1.0], [40.0], [np.nan], []])
def test_code_density_rejects_hits_outside_the_step(hits):
    with pytest.raises(DensityError):
        code_density([0, 10, 30, 40.0], hits)


@pytest.mark.parametrize("counts", [[0, 0, 0], [1, -1, 2], [1.5, 2.0], []])
def test_density_widths_reject_bad_histograms(counts):
    with pytest.raises(DensityError):
        density_widths(np.array(counts), TAU1)


# filtration and dnl

def test_last_bin_under_a_quarter_lsb_is_merged():
    widths = [40, 40, 9.9]
    assert filtered_widths(widths, 40) == pytest.approx([40, 49.9])


def test_last_bin_of_a_quarter_lsb_stays():
    assert filtered_widths([40, 40, 10], 40) == pytest.approx([40, 40, 10])
    assert filtered_widths([9, 40, 40], 40) == pytest.approx([9, 40, 40])


def test_dnl_is_width_over_lsb_less_one():
    assert dnl([40, 20, 60], 40) == pytest.approx([0, -0.5, 0.5])


def test_largest_magnitude_in_either_order():
    assert largest([0.3, -0.4]) == pytest.approx(0.4)
    assert largest([-0.4, 0.3]) == pytest.approx(0.4)
    assert largest([0.4, -0.3]) == pytest.approx(0.4)
    assert largest([-0.3, 0.4]) == pytest.approx(0.4)


@pytest.mark.parametrize("call", [
    lambda: dnl([40, 20], 0),
    lambda: dnl([40, -20], 40),
    lambda: dnl([], 40),
    lambda: filtered_widths([40, 20], np.nan),
    lambda: largest([]),
    lambda: largest([0.1, np.nan]),
])
def test_dnl_rejects_bad_input(call):
    with pytest.raises(DensityError):
        call()


# whole step

def test_linearity_of_a_step_with_a_short_last_bin():
    result = linearity([38 * PS] * 12, 2 * PS, TAU1)
    assert result["lsb"] / PS == pytest.approx(38)
    assert result["dnl"][0] == pytest.approx(2 / 38)
    assert result["dnl"][-1] == pytest.approx((416.6667 - 382) / 38 - 1, abs=1e-5)
    assert result["worst"] == pytest.approx(1 - (416.6667 - 382) / 38, abs=1e-5)


def test_linearity_merges_a_sliver():
    result = linearity([41 * PS] * 12, 0, TAU1)
    assert result["widths"].size == 11
    assert result["filtered"].size == 10
    assert result["worst"] == pytest.approx((416.6667 - 369) / 41 - 1, abs=1e-5)


def test_linearity_takes_the_mean_decrement_as_lsb():
    result = linearity([36 * PS, 40 * PS] * 6, 0, TAU1)
    assert result["lsb"] / PS == pytest.approx(38)
    assert result["dnl"][:2] == pytest.approx([36 / 38 - 1, 40 / 38 - 1])


# report read by make codedensity

def test_report_counts_every_hit_and_keeps_a_wide_last_bin():
    from garvi.density import report
    record = {"lsb_ps": 38.0, "threshold_ps": 2.0, "tau1_ps": 416.6667, "cycles_ps": [38.0] * 12}
    lines = report(record, hits=4000)
    rows = [line.split() for line in lines[2:13]]
    assert sum(int(row[3]) for row in rows) == 4000
    # first bin 2 + 38 ps, last bin 416.7 - 382 = 34.7 ps, kept because it is over LSB/4
    assert lines[-1] == "largest DNL magnitude 0.088 LSB"
    assert lines[14].split()[2] == "+0.053" and lines[-2].split()[2] == "-0.088"


def test_report_refuses_a_garbled_record():
    from garvi.density import report
    with pytest.raises(DensityError):
        report({"lsb_ps": "fast", "threshold_ps": 2.0, "tau1_ps": 416.7, "cycles_ps": [38.0] * 12})
    with pytest.raises(DensityError):
        report({"threshold_ps": 2.0, "tau1_ps": 416.7, "cycles_ps": [38.0] * 12})
