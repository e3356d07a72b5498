import numpy as np


def time_interval_error(edges):
    """Time interval error (s) of each edge against an ideal clock at the edges' mean frequency.

    The mean period is the span of the edges over their count, so a window holding a whole number of
    modulation periods gives the modulation's own error. The mean error is removed, and a positive
    value is a late edge. EDGES are successive edge times of one polarity (s).
    """
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < 3:
        raise ValueError(f"{edges.size} edges, at least 3 needed")
    if not np.all(np.isfinite(edges)):
        raise ValueError("edge times hold NaN or infinity")
    periods = np.diff(edges)
    if np.any(periods <= 0):
        raise ValueError("edge times must increase strictly")

    # A missing or doubled edge shows as a period far from the median.
    median = np.median(periods)
    if np.any(periods > 1.5 * median) or np.any(periods < 0.5 * median):
        raise ValueError("periods spread beyond half a period: an edge is missing or doubled")

    count = np.arange(edges.size)
    error = edges - edges[0] - count * (edges[-1] - edges[0]) / (edges.size - 1)
    return error - error.mean()


def peak_to_peak(edges, start=None, stop=None):
    """Peak-to-peak time interval error (s) of the edges from START to STOP (s), mean frequency removed."""
    edges = np.asarray(edges, dtype=float)
    inside = np.ones(edges.shape, dtype=bool)
    if start is not None:
        inside &= edges >= start
    if stop is not None:
        inside &= edges <= stop
    error = time_interval_error(edges[inside])
    return float(np.ptp(error))
