import numpy as np

from .edges import crossings
from .measure_error import MeasureError

GATE_LEVEL = 0.2   # of vdd: an injector gate above this conducts


def _times(values, name):
    times = np.asarray(values, dtype=float)
    if times.ndim != 1 or not np.all(np.isfinite(times)) or np.any(np.diff(times) <= 0):
        raise MeasureError(f"{name} must be increasing finite times")
    return times


def flag_periods(reference_edges, flag_rises, t_ref):
    """Time from the last reference edge to the first rise of the flag after it, in reference periods."""
    edges = _times(reference_edges, "reference edges")
    rises = _times(flag_rises, "flag rises")
    if t_ref <= 0:
        raise MeasureError(f"reference period must be positive ({t_ref})")
    if edges.size == 0:
        raise MeasureError("no reference edge")
    last = edges[-1]
    if np.any(rises < last):
        raise MeasureError(f"flag rose at {rises[rises < last][0] * 1e9:.3f} ns, while the reference "
                           "was still running")
    if rises.size == 0:
        raise MeasureError("the flag never rose after the last reference edge")
    return float((rises[0] - last) / t_ref)


def pulses_after(t, gates, t_flag, vdd, level=GATE_LEVEL):
    """Injection pulses that reach any injector gate after t_flag, and those before it.

    A pulse is a rise of a gate through level * vdd. The count before the flag shows that the
    threshold sees the pulses at all.
    """
    if not gates:
        raise MeasureError("no injector gate waveforms")
    after = 0
    before = 0
    for gate in gates:
        rises = crossings(t, gate, level * vdd, "rise", hysteresis=0.02 * vdd)
        after += int(np.count_nonzero(rises > t_flag))
        before += int(np.count_nonzero(rises <= t_flag))
    return after, before


def code_changes(t, bits, t_flag, vdd):
    """Transitions of any code bit after t_flag, and before it."""
    if not bits:
        raise MeasureError("no code bit waveforms")
    after = 0
    before = 0
    for bit in bits:
        for direction in ("rise", "fall"):
            edges = crossings(t, bit, vdd / 2, direction)
            after += int(np.count_nonzero(edges > t_flag))
            before += int(np.count_nonzero(edges <= t_flag))
    return after, before
