import numpy as np

from .measure_error import MeasureError


def grid_deviations(edges, period):
    """Deviations of edges from a grid of the given period, phase fitted by least squares.

    Every gap between edges must lie within 0.5 to 1.5 periods, so each edge takes
    the next grid slot. A longer gap is a missed edge and a shorter one an extra edge.
    """
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1:
        raise MeasureError("edge times must be a 1-D array")
    if period <= 0:
        raise MeasureError(f"period must be positive ({period})")

    gaps = np.diff(edges)
    if np.any(gaps > 1.5 * period):
        at = edges[int(np.argmax(gaps > 1.5 * period))]
        raise MeasureError(f"missed edge after t = {at:.6g} s "
                           f"(gap of {gaps.max() / period:.2f} periods)")
    if np.any(gaps < 0.5 * period):
        at = edges[int(np.argmax(gaps < 0.5 * period))]
        raise MeasureError(f"extra or out-of-order edge after t = {at:.6g} s "
                           f"(gap of {gaps.min() / period:.2f} periods)")

    slots = np.arange(edges.size) * period
    offset = edges - slots
    return offset - offset.mean()


def lock_error_ps(edges, period, t_start, t_end):
    """Largest magnitude in ps of the deviation of the edges in [t_start, t_end] from a fitted grid.

    The grid has the given period, and its phase is fitted by least squares over the
    edges inside the window. At least four edges are needed.
    """
    edges = np.asarray(edges, dtype=float)
    inside = edges[(edges >= t_start) & (edges <= t_end)]
    if inside.size < 4:
        raise MeasureError(f"{inside.size} edges in [{t_start:.6g}, {t_end:.6g}] s, "
                           "at least 4 are needed")
    if np.any(np.diff(inside) <= 0):
        raise MeasureError("edge times are not increasing")

    deviation = grid_deviations(inside, period)
    return float(np.max(np.abs(deviation)) * 1e12)
