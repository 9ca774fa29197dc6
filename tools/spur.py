import numpy as np

from .lock_error import grid_deviations
from .measure_error import MeasureError


def ref_spur_dbc(edges, f_carrier, f_ref):
    """Reference spur of a clock in dBc from its rising-edge times.

    The analysis uses the largest whole number of reference periods that the edges
    cover from the first edge. The deviations of those edges from a carrier grid of
    fitted phase form the phase modulation, sampled once a carrier period. Its DFT
    component at f_ref gives the peak phase theta in radians of the carrier, and the
    spur is 20*log10(theta/2), which holds for narrowband phase modulation. The
    figure is exact when f_carrier is a whole multiple of f_ref, otherwise the
    window ends within one carrier period of a whole reference period.
    """
    edges = np.asarray(edges, dtype=float)
    if f_carrier <= 0 or f_ref <= 0 or f_ref >= f_carrier / 2:
        raise MeasureError(f"f_ref ({f_ref:.6g} Hz) must lie between 0 and half of "
                           f"f_carrier ({f_carrier:.6g} Hz)")
    if edges.ndim != 1 or np.any(np.diff(edges) <= 0):
        raise MeasureError("edge times must be an increasing 1-D array")

    # whole reference periods
    ratio = f_carrier / f_ref
    references = int(np.floor(edges.size / ratio + 1e-9))
    if references < 2:
        raise MeasureError(f"{edges.size} edges cover {edges.size / ratio:.2f} reference "
                           "periods, at least 2 whole periods are needed")
    count = int(round(references * ratio))
    window = edges[:count]

    # phase modulation and its component at f_ref
    theta_n = 2 * np.pi * f_carrier * grid_deviations(window, 1 / f_carrier)
    n = np.arange(count)
    component = np.sum(theta_n * np.exp(-2j * np.pi * f_ref * n / f_carrier))
    theta = 2 * np.abs(component) / count
    if theta == 0:
        return float("-inf")
    return float(20 * np.log10(theta / 2))


def skew_spur_dbc(f_carrier, beta, skew):
    """Reference spur in dBc of a standing skew between the sampler's decision and the kick zero.

    The injection then corrects beta*skew of phase every reference period, which the ring takes
    back as a sawtooth, so the spur is 20*log10(f_carrier*beta*|skew|).
    """
    values = np.array([f_carrier, beta, skew], dtype=float)
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"carrier, beta and skew must be finite ({f_carrier}, {beta}, {skew})")
    if f_carrier <= 0 or not 0 < beta < 1:
        raise MeasureError(f"carrier ({f_carrier:.6g} Hz) must be positive and beta ({beta:.4g}) "
                           "between 0 and 1")
    amplitude = f_carrier * beta * abs(skew)
    return float(20 * np.log10(amplitude)) if amplitude > 0 else float("-inf")


def amplitude_sum_dbc(*levels):
    """Spurs at the same frequency added in amplitude, in dBc."""
    if not levels:
        raise MeasureError("no spur levels to add")
    values = np.asarray(levels, dtype=float)
    if np.any(np.isnan(values)) or np.any(values == np.inf):
        raise MeasureError(f"spur levels must be numbers below +inf ({levels})")
    total = float(np.sum(10 ** (values / 20)))
    return float(20 * np.log10(total)) if total > 0 else float("-inf")


def kick_zero_and_beta(offsets, kicks):
    """Phase error where the kick curve falls through zero, and beta, the curve's slope there.

    Both come from the two points either side of the only change from a positive to a negative
    kick, so a curve that never restores or restores twice fails.
    """
    offsets = np.asarray(offsets, dtype=float)
    kicks = np.asarray(kicks, dtype=float)
    if offsets.ndim != 1 or offsets.shape != kicks.shape or offsets.size < 2:
        raise MeasureError("offsets and kicks must be 1-D arrays of the same length, at least 2")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(kicks))):
        raise MeasureError("offsets and kicks must be finite")
    if np.any(np.diff(offsets) <= 0):
        raise MeasureError("offsets must increase")
    change = np.flatnonzero((kicks[:-1] > 0) & (kicks[1:] <= 0))
    if change.size != 1:
        raise MeasureError(f"the kick changes from positive to negative {change.size} times")
    i = int(change[0])
    slope = (kicks[i + 1] - kicks[i]) / (offsets[i + 1] - offsets[i])
    zero = offsets[i] - kicks[i] / slope
    return float(zero), float(-slope)
