import numpy as np
import pytest

from tools.lock_error import lock_error_ps
from tools.measure_error import MeasureError

PERIOD = 250e-12


def clock(count=20, start=1e-9):
    return start + np.arange(count) * PERIOD


def test_perfect_grid_with_offset_phase():
    edges = clock() + 37e-12
    assert lock_error_ps(edges, PERIOD, 0, 1) == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("late, early", [(2e-12, -5e-12), (5e-12, -2e-12)])
def test_largest_of_positive_and_negative(late, early):
    # the fitted phase moves by the mean, (late + early) / 20
    edges = clock()
    edges[5] += late
    edges[12] += early
    shift = (late + early) / 20
    expected = max(abs(late - shift), abs(early - shift)) * 1e12
    assert lock_error_ps(edges, PERIOD, 0, 1) == pytest.approx(expected, rel=1e-6)
    assert expected == pytest.approx(4.85)


def test_window_excludes_outside_edges():
    edges = clock()
    edges[0] += 20e-12
    edges[-1] -= 20e-12
    edges[10] += 3e-12
    window = lock_error_ps(edges, PERIOD, edges[1], edges[-2])
    assert window == pytest.approx(3e-12 * (1 - 1 / 18) * 1e12, rel=1e-6)


def test_too_few_edges():
    with pytest.raises(MeasureError, match="3 edges"):
        lock_error_ps(clock(3), PERIOD, 0, 1)


def test_missed_edge():
    edges = np.delete(clock(), 7)
    with pytest.raises(MeasureError, match="missed edge"):
        lock_error_ps(edges, PERIOD, 0, 1)


def test_extra_edge():
    edges = np.sort(np.append(clock(), clock()[7] + 0.3 * PERIOD))
    with pytest.raises(MeasureError, match="extra"):
        lock_error_ps(edges, PERIOD, 0, 1)
