from typing import NamedTuple

import numpy as np

from .measure_error import MeasureError


class Pulse(NamedTuple):
    pct: float    # width in % of the nominal period
    level: str    # 'high' or 'low'
    start: float  # s, edge that begins the pulse
    width: float  # s


def min_pulse_pct(rises, falls, period, t_from):
    """Shortest high or low time that begins at or after t_from.

    The width is given as a percentage of the nominal period passed in, not of the
    measured period around the pulse. A high time runs from a rise to the next fall,
    a low time from a fall to the next rise, and only pulses that end within the
    edge lists count. Rises and falls must alternate.
    """
    rises = np.asarray(rises, dtype=float)
    falls = np.asarray(falls, dtype=float)
    if period <= 0:
        raise MeasureError(f"period must be positive ({period})")
    for name, times in (("rises", rises), ("falls", falls)):
        if times.ndim != 1 or np.any(np.diff(times) <= 0):
            raise MeasureError(f"{name} must be an increasing 1-D array")

    # merge and check alternation
    times = np.concatenate([rises, falls])
    high = np.concatenate([np.ones(rises.size, bool), np.zeros(falls.size, bool)])
    order = np.argsort(times, kind="stable")
    times = times[order]
    high = high[order]
    if np.any(np.diff(times) <= 0):
        raise MeasureError("a rise and a fall share the same time")
    repeated = np.flatnonzero(high[1:] == high[:-1])
    if repeated.size:
        at = times[repeated[0] + 1]
        kind = "rise" if high[repeated[0]] else "fall"
        raise MeasureError(f"unpaired edge: two of a kind ({kind}) in a row at t = {at:.6g} s")

    # pulses beginning at or after t_from
    starts = times[:-1]
    widths = np.diff(times)
    levels = high[:-1]
    keep = starts >= t_from
    if not np.any(keep):
        raise MeasureError(f"no whole pulse after t = {t_from:.6g} s")
    starts, widths, levels = starts[keep], widths[keep], levels[keep]

    shortest = int(np.argmin(widths))
    return Pulse(pct=float(100 * widths[shortest] / period),
                 level="high" if levels[shortest] else "low",
                 start=float(starts[shortest]),
                 width=float(widths[shortest]))
