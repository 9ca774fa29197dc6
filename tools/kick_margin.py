import numpy as np

from .measure_error import MeasureError

NEAREST = 10e-12
FARTHEST = 36e-12


def kick_margin(errors, kicks, lock, nearest=NEAREST, farthest=FARTHEST):
    """Least ratio of net correction to error over errors from nearest to farthest on either side
    of the lock point, with the late and the early side's own least ratio.

    The net correction at an error d from the lock point L is -(k(L + d) - k(L)), read from the
    table by linear interpolation, and the ratio is that over d. Between two table points the ratio
    is monotonic in d, so it is taken at every point inside the span and at the span's ends. The
    table must reach farthest from the lock point on both sides.
    """
    errors = np.asarray(errors, dtype=float)
    kicks = np.asarray(kicks, dtype=float)
    if errors.ndim != 1 or errors.shape != kicks.shape or errors.size < 3:
        raise MeasureError("errors and kicks must be 1-D arrays of the same length, at least 3")
    if not (np.all(np.isfinite(errors)) and np.all(np.isfinite(kicks)) and np.isfinite(lock)):
        raise MeasureError("errors, kicks and the lock point must be finite")
    if np.any(np.diff(errors) <= 0):
        raise MeasureError("errors must increase")
    if not 0 < nearest < farthest:
        raise MeasureError(f"the span must run from a positive nearest to a larger farthest "
                           f"({nearest}, {farthest})")
    if errors[0] > lock - farthest or errors[-1] < lock + farthest:
        raise MeasureError(f"the table from {errors[0] * 1e12:.2f} to {errors[-1] * 1e12:.2f} ps does not "
                           f"reach {farthest * 1e12:.0f} ps either side of the lock point at {lock * 1e12:.2f} ps")
    standing = np.interp(lock, errors, kicks)
    sides = []
    for sign in (1, -1):
        distances = sign * (errors - lock)
        inside = distances[(distances > nearest) & (distances < farthest)]
        distances = np.concatenate([[nearest, farthest], inside])
        net = -(np.interp(lock + sign * distances, errors, kicks) - standing)
        sides.append(float(np.min(net / (sign * distances))))
    late, early = sides
    return min(late, early), late, early
