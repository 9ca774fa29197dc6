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
