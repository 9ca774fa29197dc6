import numpy as np

from .edges import crossings
from .measure_error import MeasureError

GATE_LEVEL = 0.2     # of vdd: an injector gate above this conducts
CODE_SKEW = 100e-12  # bit edges of one code closer than this are one change


def _times(values, name):
    times = np.asarray(values, dtype=float)
    if times.ndim != 1 or not np.all(np.isfinite(times)) or np.any(np.diff(times) <= 0):
        raise MeasureError(f"{name} must be increasing finite times")
    return times


def _record(t, waves, name):
    t = _times(t, "time")
    if t.size < 2:
        raise MeasureError("the record holds fewer than two samples")
    if len(waves) == 0:
        raise MeasureError(f"no {name} waveforms")
    checked = []
    for wave in waves:
        wave = np.asarray(wave, dtype=float)
        if wave.shape != t.shape:
            raise MeasureError(f"a {name} waveform has {wave.size} samples against {t.size} times")
        if not np.all(np.isfinite(wave)):
            raise MeasureError(f"a {name} waveform holds a value that is not finite")
        checked.append(wave)
    return t, checked


def _window(t, start, end):
    if not np.isfinite(start) or not np.isfinite(end) or end <= start:
        raise MeasureError(f"window from {start:.6g} s to {end:.6g} s is empty")
    if start < t[0] or end > t[-1]:
        raise MeasureError(f"window from {start:.6g} s to {end:.6g} s lies outside the record "
                           f"({t[0]:.6g} s to {t[-1]:.6g} s)")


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


def pulses_between(t, gates, start, end, vdd, level=GATE_LEVEL):
    """Pulses on any injector gate that rise through level * vdd after start and up to end."""
    t, gates = _record(t, gates, "gate")
    _window(t, start, end)
    count = 0
    for gate in gates:
        rises = crossings(t, gate, level * vdd, "rise", hysteresis=0.02 * vdd)
        count += int(np.count_nonzero((rises > start) & (rises <= end)))
    return count


def code_changes(t, codes, start, end, vdd, skew=CODE_SKEW):
    """Changes of any code after start and up to end.

    codes holds the bit waveforms of each code. Bit edges of one code that follow each other
    within skew make one change, so a carry through every bit counts once.
    """
    if len(codes) == 0:
        raise MeasureError("no codes")
    total = 0
    for bits in codes:
        t, bits = _record(t, bits, "code bit")
        _window(t, start, end)
        edges = np.sort(np.concatenate([crossings(t, bit, vdd / 2, direction)
                                        for bit in bits for direction in ("rise", "fall")]))
        if edges.size == 0:
            continue
        first = edges[np.concatenate([[True], np.diff(edges) > skew])]
        total += int(np.count_nonzero((first > start) & (first <= end)))
    return total
