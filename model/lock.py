# ============================================================================
# lock.py                   edge times and lock error of the loop
# ============================================================================

import numpy as np

# ----------------------------------------------------------------------------
# Input checks
# ----------------------------------------------------------------------------

def checked_waveform(times, values):
    if times is None or values is None:
        raise ValueError("waveform is missing")

    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)

    if times.ndim != 1 or times.shape != values.shape:
        raise ValueError("times and values must be 1-D and of equal length")
    if times.size < 2:
        raise ValueError("waveform has fewer than two samples")
    if not (np.isfinite(times).all() and np.isfinite(values).all()):
        raise ValueError("waveform contains NaN or inf")
    if (np.diff(times) <= 0).any():
        raise ValueError("waveform times are not strictly increasing")

    return times, values


def checked_edges(edges, name, needed=1):
    if edges is None:
        raise ValueError(f"{name} edge list is missing")

    edges = np.asarray(edges, dtype=float)

    if edges.ndim != 1:
        raise ValueError(f"{name} edge list must be 1-D")
    if edges.size < needed:
        raise ValueError(f"{name} has {edges.size} edges, {needed} needed")
    if not np.isfinite(edges).all():
        raise ValueError(f"{name} edges contain NaN or inf")
    if (np.diff(edges) <= 0).any():
        raise ValueError(f"{name} edges are not strictly increasing")

    return edges


# ----------------------------------------------------------------------------
# Edge times
# ----------------------------------------------------------------------------

def rising_edges(times, values, threshold):
    """Times (s) where the waveform rises through threshold."""
    times, values = checked_waveform(times, values)
    if not np.isfinite(threshold):
        raise ValueError("threshold is not finite")

    i = np.flatnonzero((values[:-1] < threshold) & (values[1:] >= threshold))
    if i.size == 0:
        raise ValueError("no rising edge crosses the threshold")

    fraction = (threshold - values[i]) / (values[i + 1] - values[i])
    return times[i] + fraction * (times[i + 1] - times[i])


def nearest_index(edges, t):
    if edges.size == 1:
        return np.zeros(np.shape(t), dtype=int)

    k = np.clip(np.searchsorted(edges, t), 1, edges.size - 1)
    return np.where(t - edges[k - 1] <= edges[k] - t, k - 1, k)


# ----------------------------------------------------------------------------
# Lock error
# ----------------------------------------------------------------------------

def lock_error_ppm(ref_edges, div_edges, cycles=40):
    """Divider frequency error against ref over the last cycles, in ppm."""
    if int(cycles) != cycles or cycles < 1:
        raise ValueError("cycles must be a positive whole number")
    cycles = int(cycles)

    ref = checked_edges(ref_edges, "reference", cycles + 1)
    div = checked_edges(div_edges, "divider", cycles + 1)

    end = int(nearest_index(ref, div[-1]))
    if end < cycles:
        raise ValueError(f"reference has {end + 1} edges up to the last "
                         f"divider edge, {cycles + 1} needed")

    div_time = div[-1] - div[-1 - cycles]
    ref_time = ref[end] - ref[end - cycles]
    if abs(ref[end] - div[-1]) > ref_time / cycles:
        raise ValueError("reference edges do not reach the last divider edge")

    # f_div / f_ref - 1, positive when fast
    return (ref_time / div_time - 1.0) * 1e6


def period_spread_s(edges):
    """Longest less shortest period of an edge list, in seconds."""
    periods = np.diff(checked_edges(edges, "divider", 3))
    return float(periods.max() - periods.min())


def phase_error_s(ref_edges, div_edges):
    """Each divider edge less its nearest reference edge, in seconds."""
    ref = checked_edges(ref_edges, "reference")
    div = checked_edges(div_edges, "divider")
    return div - ref[nearest_index(ref, div)]
