import numpy as np

from .edges import crossings_diff
from .measure_error import MeasureError

PAIRS = ((0, 4), (1, 5), (2, 6), (3, 7))


def pair_crossings(t, phases):
    """Crossings of every complementary pair of the ring, both directions, as eight edge lists."""
    if len(phases) != 8:
        raise MeasureError(f"expected eight ring phases, got {len(phases)}")
    edges = []
    for k, j in PAIRS:
        for direction in ("rise", "fall"):
            edges.append(crossings_diff(t, phases[k], phases[j], direction))
    return edges


def window_frequency(edges, t_from, t_to, min_periods=2):
    """Mean ring frequency over the whole periods that lie in [t_from, t_to].

    Each of the eight crossing lists gives the periods between its first and last edge in the
    window, so a window a little longer than one period still holds several whole periods.
    """
    if not t_to > t_from:
        raise MeasureError(f"empty window {t_from:.6g} to {t_to:.6g} s")
    periods = 0
    span = 0.0
    for times in edges:
        inside = times[(times >= t_from) & (times <= t_to)]
        if inside.size >= 2:
            periods += inside.size - 1
            span += inside[-1] - inside[0]
    if periods < min_periods:
        raise MeasureError(f"only {periods} whole ring periods between {t_from * 1e9:.4f} and "
                           f"{t_to * 1e9:.4f} ns (oscillation stopped or latched)")
    return periods / span


def band_overlap(f_fine_low, f_fine_high):
    """Least overlap of adjacent coarse bands over the smaller of their fine ranges.

    f_fine_low[b] and f_fine_high[b] are the frequencies of band b at the lowest and highest
    fine code. Returns the least overlap and the lower band index of the pair that sets it.
    A gap between two bands gives a negative overlap.
    """
    low = np.asarray(f_fine_low, dtype=float)
    high = np.asarray(f_fine_high, dtype=float)
    if low.ndim != 1 or low.shape != high.shape or low.size < 2:
        raise MeasureError("band frequencies must be two 1-D arrays of equal length, two bands at least")
    if not (np.all(np.isfinite(low)) and np.all(np.isfinite(high))):
        raise MeasureError("non-finite band frequency")
    top = np.maximum(low, high)
    bottom = np.minimum(low, high)
    span = top - bottom
    if np.any(span <= 0):
        raise MeasureError(f"fine code does not move band {int(np.argmin(span))}")
    shared = np.minimum(top[:-1], top[1:]) - np.maximum(bottom[:-1], bottom[1:])
    overlap = shared / np.minimum(span[:-1], span[1:])
    worst = int(np.argmin(overlap))
    return float(overlap[worst]), worst


def supply_sensitivity(f_low, f_nominal, f_high, v_low, v_nominal, v_high):
    """Relative frequency change per relative supply change (% per %), from a step either side."""
    values = np.array([f_low, f_nominal, f_high, v_low, v_nominal, v_high], dtype=float)
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise MeasureError("frequencies and supplies must be positive and finite")
    if not v_low < v_nominal < v_high:
        raise MeasureError(f"supplies must rise from low to high ({v_low}, {v_nominal}, {v_high})")
    return ((f_high - f_low) / f_nominal) / ((v_high - v_low) / v_nominal)
