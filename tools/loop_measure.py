import numpy as np

from .measure_error import MeasureError

CORRECTION_MIN = 0.05      # a correction removes at least this share of the error


def _increasing(name, times):
    times = np.asarray(times, dtype=float)
    if times.ndim != 1 or times.size == 0:
        raise MeasureError(f"{name}: no times given")
    if not np.all(np.isfinite(times)):
        raise MeasureError(f"{name}: a time is not a number")
    if np.any(np.diff(times) <= 0):
        raise MeasureError(f"{name}: times are not increasing")
    return times


def phase_errors(tsam, crossings, period):
    """Error at each sampling edge, tsam minus the nearest ring crossing, positive when the ring is early.

    The nearest crossing must lie within half a ring period, and every tsam edge must have
    crossings on both sides, so an edge outside the ring record fails.
    """
    tsam = _increasing("tsam", tsam)
    crossings = _increasing("ring crossings", crossings)
    if period <= 0:
        raise MeasureError(f"period must be positive ({period})")
    after = np.searchsorted(crossings, tsam)
    if after[0] == 0 or after[-1] == crossings.size:
        raise MeasureError("a tsam edge lies outside the ring record")
    before = crossings[after - 1]
    later = crossings[after]
    gaps = later - before
    if np.any(gaps > 1.5 * period):
        at = tsam[int(np.argmax(gaps > 1.5 * period))]
        raise MeasureError(f"ring crossing missing around t = {at:.6g} s")
    nearest = np.where(tsam - before <= later - tsam, before, later)
    return tsam - nearest


def counts_per_period(tsam, crossings, period):
    """Ring crossings in each reference period, counted between points half a ring period before tsam.

    Counting from half a period off the sampling edge keeps a crossing that sits on tsam in one
    period only, so a ring that stays in lock counts exactly the word every period.
    """
    tsam = _increasing("tsam", tsam)
    crossings = _increasing("ring crossings", crossings)
    if tsam.size < 2:
        raise MeasureError("at least two tsam edges are needed to count a period")
    if period <= 0:
        raise MeasureError(f"period must be positive ({period})")
    marks = tsam - period / 2
    if crossings[0] > marks[0] or crossings[-1] < marks[-1]:
        raise MeasureError("the ring record does not span the tsam edges")
    return np.diff(np.searchsorted(crossings, marks))


def count_errors(counts, word):
    counts = np.asarray(counts)
    if counts.size == 0:
        raise MeasureError("no periods counted")
    return int(np.count_nonzero(counts != word))


def beta_from_changes(errors):
    """Correction fraction from successive changes of the error, which cancels the offset and a drift.

    With e[n+1] = (1 - beta) e[n] + d, the changes obey c[n+1] = (1 - beta) c[n], so beta is fitted
    to the changes by least squares through the origin. A pure drift has equal changes and reads 0.
    """
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size < 3:
        raise MeasureError(f"{errors.size} errors given, at least 3 are needed for beta")
    if not np.all(np.isfinite(errors)):
        raise MeasureError("an error value is not a number")
    changes = np.diff(errors)
    head, tail = changes[:-1], changes[1:]
    scale = float(np.dot(head, head))
    if scale == 0:
        raise MeasureError("the error does not change, so beta is undefined")
    return 1.0 - float(np.dot(head, tail)) / scale


def wrong_corrections(errors, settled, count=5):
    """Injections among the first count whose error against settled does not shrink by 5 % or changes sign.

    errors holds the error before the first injection after the step, then after each injection.
    """
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size < count + 1:
        raise MeasureError(f"{errors.size} errors given, {count + 1} are needed")
    residual = errors[:count + 1] - settled
    wrong = 0
    for before, after in zip(residual[:-1], residual[1:]):
        if before == 0 or np.sign(after) != np.sign(before) or abs(after) > (1 - CORRECTION_MIN) * abs(before):
            wrong += 1
    return wrong


def mean_slope(errors, last):
    """Mean slope of the error against the period index over the last periods (same unit per period)."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size < last or last < 2:
        raise MeasureError(f"{errors.size} errors given, {last} are needed for the slope")
    tail = errors[-last:]
    if not np.all(np.isfinite(tail)):
        raise MeasureError("an error value is not a number")
    index = np.arange(last, dtype=float)
    return float(np.polyfit(index, tail, 1)[0])


def response_difference_pct(model, transistor, step):
    """Largest difference of two step responses over the same periods, in % of the step."""
    model = np.asarray(model, dtype=float)
    transistor = np.asarray(transistor, dtype=float)
    if model.size == 0 or model.shape != transistor.shape:
        raise MeasureError(f"responses differ in length: {model.size} and {transistor.size}")
    if step == 0:
        raise MeasureError("the step is zero")
    return float(np.max(np.abs(model - transistor)) / abs(step) * 100)
