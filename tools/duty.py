from typing import NamedTuple

import numpy as np

from .measure_error import MeasureError


class Clock(NamedTuple):
    duty_pct: float   # high time over period
    period: float     # s
    cycles: int       # whole periods measured


def clock_timing(rises, falls, t_from, least=2):
    """Duty cycle and mean period over the whole periods that start at a rise at or after t_from.

    Each period runs from one rise to the next and must hold exactly one fall. The duty is the
    summed high time over the summed period, so it is the average over the periods measured.
    """
    rises = np.asarray(rises, dtype=float)
    falls = np.asarray(falls, dtype=float)
    for name, times in (("rises", rises), ("falls", falls)):
        if times.ndim != 1 or not np.all(np.isfinite(times)) or np.any(np.diff(times) <= 0):
            raise MeasureError(f"{name} must be an increasing 1-D array of finite times")
    if least < 1:
        raise MeasureError(f"at least one whole period must be asked for ({least})")

    starts = rises[rises >= t_from]
    if starts.size < least + 1:
        raise MeasureError(f"{max(starts.size - 1, 0)} whole periods after t = {t_from:.6g} s, "
                           f"fewer than {least}")

    # one fall inside every period
    inside = [falls[(falls > start) & (falls < end)] for start, end in zip(starts[:-1], starts[1:])]
    counts = [fall.size for fall in inside]
    if any(count != 1 for count in counts):
        where = next(i for i, count in enumerate(counts) if count != 1)
        raise MeasureError(f"{counts[where]} falls in the period from t = {starts[where]:.6g} s")

    high = sum(float(fall[0]) - start for fall, start in zip(inside, starts[:-1]))
    span = starts[-1] - starts[0]
    cycles = starts.size - 1
    return Clock(duty_pct=100 * high / span, period=span / cycles, cycles=cycles)


def largest_signed(values):
    """The value of largest magnitude, with its sign."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("a non-empty 1-D array of finite values is needed")
    return float(values[int(np.argmax(np.abs(values)))])
