import numpy as np
import pytest

from benches.kick import (decision_flip, frequency_shift, kicks_from_phases, restoring_everywhere, sampler_flip,
                          zero_and_slope, zero_crossing, near_zero)
from tools.measure_error import MeasureError

PERIOD = 250e-12


def phases(steps):
    """Phase-before crossings of edges three periods apart, each interval moved by its step."""
    return np.concatenate([[1e-9], 1e-9 + np.cumsum(3 * PERIOD + np.asarray(steps))])


def edge_times(count):
    return 1e-9 + 0.75e-9 * np.arange(count)


def test_advance_is_a_positive_kick():
    # the fourth edge advances the ring by 2 ps, the others are quiet
    before = phases([0.0, 0.0, 0.0, -2e-12, 0.0, 0.0, 0.0])
    quiet = np.array([True, True, True, False, True, True, True, True])
    kicks = kicks_from_phases(before, edge_times(8), PERIOD, quiet, np.zeros(8))
    assert kicks[3] == pytest.approx(2e-12, abs=1e-16)
    assert np.allclose(kicks[quiet[:-1]], 0, atol=1e-16)


def test_drift_and_kickback_are_taken_out():
    # the quiet step drifts by 0.05 ps an edge, and kickback delays the ring by 0.3 ps when
    # the snapshot reads 1; the kicked edge reads 1 and delays the ring by 1 ps more
    drift = 0.05e-12 * np.arange(9)
    snaps = np.array([0, 1, 0, 1, 1, 0, 1, 0, 1, 0])
    steps = drift + 0.3e-12 * snaps[:-1]
    steps[4] += 1e-12
    quiet = np.ones(10, dtype=bool)
    quiet[4] = False
    kicks = kicks_from_phases(phases(steps), edge_times(10), PERIOD, quiet, snaps)
    assert kicks[4] == pytest.approx(-1e-12, abs=1e-15)


def test_too_few_quiet_edges_fail():
    quiet = np.array([True, False, False, True])
    with pytest.raises(MeasureError):
        kicks_from_phases(phases([0.0, 0.0, 0.0]), edge_times(4), PERIOD, quiet, np.zeros(4))


def test_garbled_phases_fail():
    with pytest.raises(MeasureError):
        kicks_from_phases(np.array([2e-9, 1e-9, 3e-9]), edge_times(3), PERIOD, np.ones(3, dtype=bool),
                          np.zeros(3))


def test_zero_and_slope_known_line():
    errors = np.arange(-30, 31, 5) * 1e-12
    kicks = -0.12 * (errors - 4e-12)
    zero, slope = zero_and_slope(errors, kicks, 6e-12)
    assert zero == pytest.approx(4e-12, abs=1e-15)
    assert slope == pytest.approx(-0.12, rel=1e-6)


def test_pushing_curve_fails():
    errors = np.arange(-30, 31, 5) * 1e-12
    with pytest.raises(MeasureError):
        zero_and_slope(errors, 0.12 * errors, 6e-12)


def test_sampler_flip_between_points():
    errors = np.array([-20, -8, -5, -1, 3, 10]) * 1e-12
    snaps = np.array([0, 0, 0, 1, 1, 1])
    flip, gap = sampler_flip(errors, snaps)
    assert flip == pytest.approx(-3e-12, abs=1e-15)
    assert gap == pytest.approx(4e-12, abs=1e-15)


def test_sampler_flip_swapped_sense_fails():
    errors = np.array([-20, -8, -1, 3]) * 1e-12
    with pytest.raises(MeasureError):
        sampler_flip(errors, np.array([1, 1, 0, 0]))


@pytest.mark.parametrize("snaps", [np.zeros(4), np.array([0, 0, 2, 1])])
def test_sampler_flip_missing_or_garbled_fails(snaps):
    with pytest.raises(MeasureError):
        sampler_flip(np.array([-20, -8, -1, 3]) * 1e-12, snaps)


def test_restoring_curve():
    errors = np.arange(-30, 31, 10) * 1e-12
    kicks = -np.tanh((errors + 5e-12) / 15e-12) * 2e-12
    assert restoring_everywhere(errors, kicks, -5e-12, 2e-12)


@pytest.mark.parametrize("where", [0, -1])
def test_curve_turning_at_either_end_fails(where):
    errors = np.arange(-30, 31, 10) * 1e-12
    kicks = -np.tanh((errors + 5e-12) / 15e-12) * 2e-12
    kicks[where] = -kicks[where]
    assert not restoring_everywhere(errors, kicks, -5e-12, 2e-12)


@pytest.mark.parametrize("order", [1, -1])
def test_frequency_shift_takes_the_largest_kick(order):
    # 0.1 ps a 4 ns reference period at 4 GHz is 0.1 MHz
    kicks = np.array([0.1e-12, -0.05e-12])[::order]
    assert frequency_shift(kicks, 4e9) == pytest.approx(0.1e6)


def test_frequency_shift_without_kicks_fails():
    with pytest.raises(MeasureError):
        frequency_shift(np.array([]), 4e9)


def test_decision_flip_leaves_out_quiet_edges_that_disagree():
    errors = np.array([-20, -12, -8, -4, 2]) * 1e-12
    snaps = np.array([0, 1, 0, 1, 1])            # the quiet edge at -12 ps reads early
    enabled = np.array([True, False, True, True, True])
    flip, gap = decision_flip(errors, snaps, enabled)
    assert flip == pytest.approx(-6e-12, abs=1e-15) and gap == pytest.approx(4e-12, abs=1e-15)
    assert decision_flip(errors, np.array([0, 0, 0, 1, 1]), enabled)[0] == pytest.approx(-6e-12, abs=1e-15)


def test_zero_crossing_between_the_points_either_side():
    errors = np.array([-30e-12, -20e-12, -10e-12, 0.0])
    kicks = np.array([2e-12, 1e-12, -1e-12, -2e-12])
    assert zero_crossing(errors, kicks) == pytest.approx(-15e-12, abs=1e-15)
    assert zero_crossing(errors[::-1], kicks[::-1]) == pytest.approx(-15e-12, abs=1e-15)


def test_near_zero_counts_points_within_the_fit():
    errors = np.array([-35e-12, -19.6e-12, -14.7e-12, -1e-12])
    kicks = np.array([1.78e-12, -0.26e-12, -0.9e-12, -1.5e-12])
    # the zero lies near -21.7 ps, so only the point at -19.6 ps is within 6 ps of it
    assert near_zero(errors, kicks, 6e-12) == 1
    assert near_zero(errors, kicks, 8e-12) == 2


def test_zero_crossing_without_a_sign_change_fails():
    with pytest.raises(MeasureError):
        zero_crossing(np.array([-1e-12, 1e-12]), np.array([-1e-12, -2e-12]))
