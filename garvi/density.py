import numpy as np


class DensityError(ValueError):
    pass


def bin_edges(decrements, threshold, tau1):
    """Bin edges over one phase step, from 0 to tau1.

    Bin k ends at threshold + d_1 + ... + d_k, and the last bin ends at tau1.
    """
    decrements = np.asarray(decrements, dtype=float)
    if decrements.ndim != 1 or decrements.size == 0:
        raise DensityError("decrements must be a one-dimensional list of one or more cycles")
    if not (np.all(np.isfinite(decrements)) and np.isfinite(threshold) and np.isfinite(tau1)):
        raise DensityError("decrements, threshold and tau1 must be finite")
    if np.any(decrements <= 0):
        raise DensityError("every decrement must be positive, or the fast edge never catches up")
    if tau1 <= 0:
        raise DensityError(f"tau1 must be positive, not {tau1!r}")
    upper = threshold + np.cumsum(decrements)
    if upper[0] <= 0:
        raise DensityError(f"the first bin ends at {upper[0]:.4g}, at or before Tf = 0")
    if upper[-1] < tau1:
        raise DensityError(f"{decrements.size} decrements end at {upper[-1]:.4g}, short of tau1 = {tau1:.4g}")
    last = int(np.searchsorted(upper, tau1))
    return np.concatenate(([0.0], upper[:last], [tau1]))


def uniform_hits(tau1, count):
    """Tf of count hits spread evenly over one phase step, one at the middle of each slot."""
    if not (np.isfinite(tau1) and tau1 > 0):
        raise DensityError(f"tau1 must be a positive number, not {tau1!r}")
    if int(count) != count or count < 1:
        raise DensityError(f"hit count must be a positive whole number, not {count!r}")
    return (np.arange(int(count)) + 0.5) * tau1 / int(count)


def code_density(edges, tf):
    """Hits per bin (code 1 first) for the given Tf values."""
    edges, tf = _edges(edges), np.asarray(tf, dtype=float)
    if tf.ndim != 1 or tf.size == 0 or not np.all(np.isfinite(tf)):
        raise DensityError("Tf must be a one-dimensional list of one or more finite values")
    if np.any(tf < edges[0]) or np.any(tf >= edges[-1]):
        raise DensityError("every Tf must lie in one phase step, 0 <= Tf < tau1")
    return np.bincount(np.searchsorted(edges, tf, side="right") - 1, minlength=edges.size - 1)


def density_widths(counts, tau1):
    """Bin widths estimated from a code density histogram of hits uniform over the step."""
    counts = np.asarray(counts)
    if counts.ndim != 1 or counts.size == 0 or not np.issubdtype(counts.dtype, np.integer) or np.any(counts < 0):
        raise DensityError("counts must be a one-dimensional list of whole numbers of zero or more")
    if counts.sum() == 0:
        raise DensityError("the histogram holds no hits")
    return counts * tau1 / counts.sum()


def filtered_widths(widths, lsb):
    """Bin widths after filtration: a last bin under LSB/4 is merged into its neighbour."""
    widths = _widths(widths)
    _check_lsb(lsb)
    if widths.size > 1 and widths[-1] < lsb / 4:
        return np.concatenate((widths[:-2], [widths[-2] + widths[-1]]))
    return widths


def dnl(widths, lsb):
    """DNL of each bin, width / LSB - 1."""
    _check_lsb(lsb)
    return _widths(widths) / lsb - 1


def largest(values):
    """Largest magnitude in a list of DNL (or INL) values."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0 or not np.all(np.isfinite(values)):
        raise DensityError("values must be a one-dimensional list of one or more finite numbers")
    return float(np.max(np.abs(values)))


def linearity(decrements, threshold, tau1):
    """Bin widths, filtered widths, DNL and its largest magnitude, with the mean decrement as the LSB."""
    lsb = float(np.mean(decrements))
    edges = bin_edges(decrements, threshold, tau1)
    widths = np.diff(edges)
    filtered = filtered_widths(widths, lsb)
    values = dnl(filtered, lsb)
    return {"lsb": lsb, "edges": edges, "widths": widths, "filtered": filtered, "dnl": values, "worst": largest(values)}


def _edges(edges):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < 2 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise DensityError("edges must be two or more finite, increasing values")
    return edges


def _widths(widths):
    widths = np.asarray(widths, dtype=float)
    if widths.ndim != 1 or widths.size == 0 or not np.all(np.isfinite(widths)) or np.any(widths <= 0):
        raise DensityError("widths must be a one-dimensional list of one or more positive values")
    return widths


def _check_lsb(lsb):
    if not (np.isfinite(lsb) and lsb > 0):
        raise DensityError(f"LSB must be a positive number, not {lsb!r}")


def report(record, hits=4096):
    """Lines of text: bin edges, a code density histogram of hits uniform over the step, filtered bins, DNL.

    record holds the vernier bench's figures in ps: lsb_ps, threshold_ps, tau1_ps and cycles_ps (the first
    cycle's gain, then each later cycle's decrement).
    """
    try:
        lsb, threshold, tau1 = (float(record[key]) for key in ("lsb_ps", "threshold_ps", "tau1_ps"))
        cycles = np.asarray(record["cycles_ps"], dtype=float)
    except (KeyError, TypeError, ValueError) as error:
        raise DensityError(f"the record lacks a figure or holds one that is not a number: {error}") from None
    edges = bin_edges(cycles, threshold, tau1)
    counts = code_density(edges, uniform_hits(tau1, hits))
    widths = density_widths(counts, tau1)
    kept = filtered_widths(np.diff(edges), lsb)
    values = dnl(kept, lsb)
    lines = [f"LSB {lsb:.2f} ps, arbiter threshold {threshold:.2f} ps, phase step {tau1:.1f} ps, {hits} hits"]
    lines.append("code  from_ps  to_ps  hits  width_ps")
    for code, count in enumerate(counts, start=1):
        lines.append(f"{code:4d} {edges[code - 1]:8.1f} {edges[code]:6.1f} {count:5d} {widths[code - 1]:9.2f}")
    lines.append("after filtration: code  width_ps  dnl_lsb")
    for code, (width, value) in enumerate(zip(kept, values), start=1):
        lines.append(f"{code:4d} {width:9.2f} {value:+8.3f}")
    lines.append(f"largest DNL magnitude {largest(values):.3f} LSB")
    return lines


def main(argv):
    import json

    if len(argv) != 2:
        raise SystemExit("usage: python -m garvi.density DENSITY_JSON")
    try:
        with open(argv[1]) as handle:
            record = json.load(handle)
        print("\n".join(report(record)))
    except (OSError, ValueError, DensityError) as error:
        raise SystemExit(f"density: {error}") from None


if __name__ == "__main__":
    import sys

    main(sys.argv)
