import numpy as np

from .measure_error import MeasureError

HYSTERESIS = 0.02  # V, full band at 0.7 V supplies


def crossings(t, v, level, direction, hysteresis=HYSTERESIS):
    """Times at which v crosses level in the given direction ('rise' or 'fall').

    An edge is counted only when v moves from one side of a band of width
    hysteresis, centred on level, to the other side. Ringing or noise of less than
    half the band around level therefore gives one edge, not several. The edge time
    is the last crossing of level itself before v leaves the band, found by linear
    interpolation between samples. A signal that starts inside the band gives no
    edge until it has first been seen on one side.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.shape != t.shape:
        raise MeasureError(f"time and value arrays differ in shape: {t.shape} and {v.shape}")
    if direction not in ("rise", "fall"):
        raise MeasureError(f"direction must be 'rise' or 'fall', not {direction!r}")
    if hysteresis < 0:
        raise MeasureError(f"hysteresis must not be negative ({hysteresis})")
    if t.size < 2:
        return np.empty(0)
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time is not strictly increasing")

    # falling edges of v are rising edges of -v
    if direction == "fall":
        v = -v
        level = -level

    # state of a Schmitt trigger, carried through samples inside the band
    half = 0.5 * hysteresis
    state = np.full(v.size, np.nan)
    state[v <= level - half] = 0.0
    state[v >= level + half] = 1.0
    known = np.flatnonzero(~np.isnan(state))
    if known.size == 0:
        return np.empty(0)
    filled = state[known]
    armed = known[1:][np.diff(filled) > 0]  # first sample above the band after a low

    # last crossing of level before each arming sample
    up = np.flatnonzero((v[:-1] < level) & (v[1:] >= level))
    index = up[np.searchsorted(up, armed, side="left") - 1]
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def crossings_diff(t, a, b, direction, hysteresis=HYSTERESIS):
    """Crossings of the differential signal a - b through zero."""
    a = np.asarray(a, dtype=float)
    b = np.asarray(b, dtype=float)
    if a.shape != b.shape:
        raise MeasureError(f"differential pair differs in shape: {a.shape} and {b.shape}")
    return crossings(t, a - b, 0.0, direction, hysteresis)
