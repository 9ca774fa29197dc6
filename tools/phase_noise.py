import math
from pathlib import Path

import numpy as np

from .measure_error import MeasureError


def _vector(values, name):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size == 0:
        raise MeasureError(f"{name} must be a non-empty 1-D array")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} holds a value that is not finite")
    return array


# IMPULSE SENSITIVITY FROM EDGE TIMES

def isf_from_edges(rises, falls, kicks, charges, settle, step=None):
    """Timing shift per coulomb of each charge kick, from the crossings of a free-running ring.

    rises and falls are the crossing times of the ring's differential output, kicks the
    centroids of the charge kicks and charges their charge in coulombs. Edges closer than
    settle after a kick (or after step, where a DC current into the supply node begins) are
    left out while the ring's amplitude recovers. Each kick is fitted on the settled edges of
    the stretches either side of it and one more on each side, with an offset for each stretch
    and a period, period drift and falling-edge offset of their own, because the ring's period
    and duty still settle slowly after start-up and a global drift model leaves its error in
    the shifts. A kick's shift is the change of offset across it, and a later edge counts
    positive. With step given, the stretches either side of it give the change of period.

    Returns the phase of each kick as a fraction of the period after a rising crossing, the
    shift per coulomb (s/C) of each kick, the median period, and the period change after step
    (or None).
    """
    rises = _vector(rises, "rising edges")
    falls = _vector(falls, "falling edges")
    kicks = _vector(kicks, "kick times")
    charges = _vector(charges, "kick charges")
    if kicks.size != charges.size:
        raise MeasureError(f"{kicks.size} kick times against {charges.size} charges")
    if np.any(np.diff(rises) <= 0) or np.any(np.diff(falls) <= 0) or np.any(np.diff(kicks) <= 0):
        raise MeasureError("edge and kick times must increase")
    if np.any(charges == 0):
        raise MeasureError("a kick of zero charge gives no sensitivity")
    if rises.size < 3:
        raise MeasureError(f"{rises.size} rising edges, at least 3 are needed")

    period = float(np.median(np.diff(rises)))
    if np.any(np.diff(rises) > 1.5 * period) or np.any(np.diff(rises) < 0.5 * period):
        raise MeasureError("rising edges are not one a period (missed or extra edge)")
    boundaries = list(kicks) + ([step] if step is not None else [])
    if step is not None and step <= kicks[-1]:
        raise MeasureError("the supply step must come after the last kick")

    times = np.concatenate([rises, falls])
    fall = np.concatenate([np.zeros(rises.size), np.ones(falls.size)])
    cycles = np.round((times - rises[0] - 0.5 * period * fall) / period)
    stretch = np.searchsorted(boundaries, times, side="right")
    since = np.full(times.size, np.inf)
    for index, boundary in enumerate(boundaries):
        inside = stretch == index + 1
        since[inside] = times[inside] - boundary
    keep = since >= settle

    position = cycles + 0.5 * fall

    def local_fit(boundary, period_change=False):
        # stretches either side of the boundary and one more on each side where they exist
        last = len(boundaries) if period_change else kicks.size
        window = list(range(max(0, boundary - 1), min(last, boundary + 2) + 1))
        use = keep & np.isin(stretch, window)
        centre = position - np.round(np.mean(position[use]))
        columns = [np.asarray(stretch == index, dtype=float) for index in window]
        columns += [centre, centre ** 2, fall]
        late = np.asarray(stretch == boundary + 1, dtype=float)
        counts = [int(np.sum(use & (stretch == index))) for index in (boundary, boundary + 1)]
        if period_change and counts[1] > 0:
            columns.append(late * (position - np.min(position[use & (late > 0)])))
        if min(counts) < 1 or np.sum(use) < len(columns) + 1:
            raise MeasureError(f"the stretches either side of boundary {boundary} hold too few settled "
                               f"edges ({counts[0]} and {counts[1]})")
        matrix = np.column_stack(columns)[use]
        solution, _, rank, _ = np.linalg.lstsq(matrix, times[use], rcond=None)
        if rank < len(columns):
            raise MeasureError(f"the edges about boundary {boundary} do not determine its shift")
        before = window.index(boundary)
        # rising edges sit at whole values of centre
        return solution, before, len(window)

    shifts = np.empty(kicks.size)
    phases = np.empty(kicks.size)
    for index, kick in enumerate(kicks):
        solution, before, count = local_fit(index)
        shifts[index] = solution[before + 1] - solution[before]
        offset, local, curve = solution[before], solution[count], solution[count + 1]
        m = np.floor((kick - offset) / local)
        edge = offset + local * m + curve * m ** 2
        phases[index] = ((kick - edge) / local) % 1.0
    change = None
    if step is not None:
        solution = local_fit(kicks.size, period_change=True)[0]
        change = float(solution[-1])
    return phases, shifts / charges, period, change


def periodic_interp(phases, values, at):
    """Linear interpolation of a function of phase (fractions of a period), periodic in 1."""
    phases = _vector(phases, "phases") % 1.0
    values = _vector(values, "values")
    if phases.size != values.size:
        raise MeasureError(f"{phases.size} phases against {values.size} values")
    if phases.size < 2:
        raise MeasureError("at least two points are needed over the cycle")
    order = np.argsort(phases)
    x = phases[order]
    y = values[order]
    if np.any(np.diff(x) <= 0):
        raise MeasureError("two samples share one phase")
    x = np.concatenate([x[-1:] - 1.0, x, x[:1] + 1.0])
    y = np.concatenate([y[-1:], y, y[:1]])
    return np.interp(np.asarray(at, dtype=float) % 1.0, x, y)


# CYCLOSTATIONARY SUMS

def cyclostationary(isf, white, flicker):
    """White and flicker sums of a set of devices over one cycle.

    Each argument is an array of devices by bias points equally spaced over the cycle: the
    timing shift per coulomb (s/C) of the device's current, its white noise current (A^2/Hz,
    one-sided) and its flicker coefficient (A^2, the PSD times frequency). White noise adds as
    the cycle's mean of isf^2 white, and flicker, slow beside the cycle, as the square of the
    cycle's mean of isf sqrt(flicker). Devices add in power. Returns (white_sum s^2/Hz,
    flicker_sum s^2), so that the timing PSD of the free ring is
    (white_sum + flicker_sum / f) / (2 pi f)^2.
    """
    isf = np.asarray(isf, dtype=float)
    white = np.asarray(white, dtype=float)
    flicker = np.asarray(flicker, dtype=float)
    if isf.ndim != 2 or isf.size == 0 or isf.shape != white.shape or isf.shape != flicker.shape:
        raise MeasureError(f"isf, white and flicker must be equal 2-D arrays, not {isf.shape}, "
                           f"{white.shape} and {flicker.shape}")
    if not (np.all(np.isfinite(isf)) and np.all(np.isfinite(white)) and np.all(np.isfinite(flicker))):
        raise MeasureError("a sensitivity or noise value is not finite")
    if np.any(white < 0) or np.any(flicker < 0):
        raise MeasureError("a noise power is negative")
    white_sum = float(np.sum(np.mean(isf ** 2 * white, axis=1)))
    flicker_sum = float(np.sum(np.mean(isf * np.sqrt(flicker), axis=1) ** 2))
    return white_sum, flicker_sum


def free_timing_psd(white_sum, flicker_sum, offsets):
    """Timing PSD (s^2/Hz, one-sided) of the free-running ring from the cyclostationary sums."""
    f = _vector(offsets, "offsets")
    if np.any(f <= 0):
        raise MeasureError("offsets must be positive")
    return (white_sum + flicker_sum / f) / (2 * np.pi * f) ** 2


def edge_timing_psd(white, flicker, window, current, rate, offsets):
    """Timing PSD (s^2/Hz, one-sided) of a switching edge repeated at rate.

    A node that crosses at a net current `current` (A) moves by 1/current seconds per coulomb
    for about `window` seconds (its swing over its slope) and is held by a conducting device
    otherwise. White noise current then gives each edge an independent error of variance
    white * window / (2 current^2), spread evenly up to rate / 2, and flicker moves the edge by
    its slow current times window / current.
    """
    f = _vector(offsets, "offsets")
    if window <= 0 or current == 0 or rate <= 0:
        raise MeasureError(f"edge window {window}, current {current} and rate {rate} must be positive")
    if white < 0 or flicker < 0:
        raise MeasureError("a noise power is negative")
    gain = window / abs(current)
    return white * window / (current ** 2 * rate) + flicker * gain ** 2 / f


# LOOP TRANSFER

def _unit(offsets, f_ref):
    f = _vector(offsets, "offsets")
    if f_ref <= 0 or np.any(f < 0) or np.any(f > f_ref / 2 * (1 + 1e-9)):
        raise MeasureError(f"offsets must lie from 0 to half of f_ref ({f_ref:.6g} Hz)")
    return np.exp(2j * np.pi * f / f_ref)


def _check_beta(beta):
    if not 0 < beta < 1:
        raise MeasureError(f"beta must lie between 0 and 1, not {beta}")


def high_pass(offsets, beta, f_ref):
    """|H|^2 from the free ring's phase to the output, injection correcting beta a period."""
    _check_beta(beta)
    z = _unit(offsets, f_ref)
    return np.abs((z - 1) / (z - 1 + beta)) ** 2


def low_pass(offsets, beta, f_ref):
    """|H|^2 from the injection edge's timing to the output."""
    _check_beta(beta)
    z = _unit(offsets, f_ref)
    return np.abs(beta / (z - 1 + beta)) ** 2


def high_pass_corner(beta, f_ref):
    """Offset at which high_pass is one half (-3 dB)."""
    _check_beta(beta)
    return f_ref / (2 * np.pi) * math.acos(1 - beta ** 2 / (2 * (1 + beta)))


# DITHER OF THE TRACKER

def tracker_dither(beta, fine_gain_hz, f_carrier, f_ref, fraction, periods, settle=512):
    """Timing error a reference period of the injection-locked ring under the tracker's dither.

    The model follows the tracking filter of the FLL bit for bit in integer mode: an 8.6 code
    that moves two fraction LSBs a period toward the sampled sign, and a first-order
    accumulator of the six fraction bits that carries into the fine code. The ring sits
    fraction of a fine step from a whole code, so the code cannot rest. Each period the ring
    runs fine_gain_hz (Hz per code, either sign) times its code error and the injection
    removes beta of the error. Returns `periods` errors in seconds after `settle` periods.
    """
    _check_beta(beta)
    if fine_gain_hz == 0 or f_carrier <= 0 or f_ref <= 0 or periods < 16 or not 0 <= fraction < 1:
        raise MeasureError("dither model needs a non-zero fine gain, positive frequencies, at least "
                           "16 periods and a fraction from 0 to 1")
    exact = 128 + fraction
    code = int(round(exact * 64))
    dither = 0
    error = 0.0
    # the tracker raises the code when the ring is early, so the sign follows the gain
    toward = 1 if fine_gain_hz < 0 else -1
    result = np.empty(periods)
    for n in range(settle + periods):
        total = dither + (code & 63)
        fine = (code >> 6) + (total >> 6)
        dither = total & 63
        early = error < 0
        error = (1 - beta) * error - fine_gain_hz * (fine - exact) / f_carrier / f_ref
        code = min(max(code + (2 * toward if early else -2 * toward), 0), 255 * 64)
        if n >= settle:
            result[n - settle] = error
    return result


def sequence_psd(samples, rate):
    """One-sided PSD (units^2/Hz) of a sampled sequence, mean removed, at bins k rate / N."""
    x = _vector(samples, "samples")
    if x.size < 4 or rate <= 0:
        raise MeasureError("a PSD needs at least 4 samples and a positive rate")
    x = x - np.mean(x)
    spectrum = np.fft.rfft(x)
    density = 2 * np.abs(spectrum) ** 2 / (x.size * rate)
    if x.size % 2 == 0:
        density[-1] /= 2
    return np.arange(spectrum.size) * rate / x.size, density


# INTEGRATION

def offset_bins(f_low, f_high, count):
    """Edges and geometric centres of log-spaced offset bins."""
    if not 0 < f_low < f_high or count < 1:
        raise MeasureError(f"offset band {f_low} to {f_high} with {count} bins is empty")
    edges = np.geomspace(f_low, f_high, count + 1)
    return edges, np.sqrt(edges[:-1] * edges[1:])


def rebin(f_lines, density, edges):
    """Density on log bins from a PSD on equally spaced lines, keeping each bin's power."""
    f_lines = _vector(f_lines, "line frequencies")
    density = _vector(density, "densities")
    if f_lines.size != density.size or f_lines.size < 2:
        raise MeasureError("lines and densities differ in length")
    spacing = f_lines[1] - f_lines[0]
    power = np.concatenate([[0.0], np.cumsum(density * spacing)])
    bounds = np.concatenate([f_lines - spacing / 2, [f_lines[-1] + spacing / 2]])
    cumulative = np.interp(edges, bounds, power)
    return np.diff(cumulative) / np.diff(edges)


def integrated_rms(edges, density):
    """Square root of a density on bins summed over the bins."""
    edges = _vector(edges, "bin edges")
    density = _vector(density, "densities")
    if edges.size != density.size + 1:
        raise MeasureError(f"{edges.size} bin edges for {density.size} densities")
    if np.any(density < 0):
        raise MeasureError("a density is negative")
    return float(np.sqrt(np.sum(density * np.diff(edges))))


def phase_noise_dbc(timing_psd, f_carrier):
    """L(f) in dBc/Hz of a carrier from its one-sided timing PSD (s^2/Hz)."""
    psd = _vector(timing_psd, "timing PSD")
    if f_carrier <= 0:
        raise MeasureError("carrier frequency must be positive")
    with np.errstate(divide="ignore"):
        return 10 * np.log10((2 * np.pi * f_carrier) ** 2 * psd / 2)


def figure_of_merit(l_dbc_hz, f_carrier, offset, power_w):
    """Oscillator figure of merit (dBc/Hz): L at offset, less 20 log10(f_carrier / offset), plus
    10 log10 of the power in mW."""
    if f_carrier <= 0 or offset <= 0 or power_w <= 0 or not math.isfinite(l_dbc_hz):
        raise MeasureError(f"figure of merit needs a finite L and positive carrier, offset and power "
                           f"({l_dbc_hz}, {f_carrier}, {offset}, {power_w})")
    return l_dbc_hz - 20 * math.log10(f_carrier / offset) + 10 * math.log10(power_w / 1e-3)


# NOISE TABLES

def read_noise_table(path):
    """Vectors of an ngspice noise plot written by wrdata with wr_vecnames and wr_singlescale.

    A name that appears twice (a device with two generators of one name) keeps its first column.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such noise table")
    lines = path.read_text().splitlines()
    names = lines[0].split() if lines else []
    if not names or names[0] != "frequency":
        raise MeasureError(f"{path}: first line is not a header of vector names from frequency")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != len(names):
            raise MeasureError(f"{path}: line {number} has {len(words)} values for {len(names)} names")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise MeasureError(f"{path}: line {number} is not numeric") from None
    if not rows:
        raise MeasureError(f"{path}: no data rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)) or np.any(data[:, 0] <= 0):
        raise MeasureError(f"{path}: a value is not finite or a frequency is not positive")
    table = {}
    for index, name in enumerate(names):
        table.setdefault(name, data[:, index])
    return table
