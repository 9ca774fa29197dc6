import numpy as np
import pytest

from tools.loop_measure import (beta_from_changes, count_errors, counts_per_period, mean_slope,
                                phase_errors, response_difference_pct, wrong_corrections)
from tools.measure_error import MeasureError

T_OUT = 250e-12
T_REF = 16 * T_OUT


def decay(start, beta, offset, count):
    """Error record of a first-order sampled loop settling to offset."""
    return offset + start * (1 - beta) ** np.arange(count)


def ring_and_tsam(errors, word=16):
    """Ring crossings and tsam edges that give the errors (tsam minus crossing) at each tsam."""
    tsam = 5e-9 + np.arange(len(errors)) * T_REF
    crossings = []
    for edge, error in zip(tsam, errors):
        anchor = edge - error
        crossings.extend(anchor + np.arange(word) * T_OUT)
    crossings = np.array([tsam[0] - errors[0] - 2 * T_OUT, tsam[0] - errors[0] - T_OUT] + crossings)
    return tsam, crossings


# PHASE ERRORS

@pytest.mark.parametrize("error", [12e-12, -12e-12])
def test_phase_error_sign_early_and_late(error):
    tsam, crossings = ring_and_tsam([error] * 4)
    assert phase_errors(tsam, crossings, T_OUT) == pytest.approx([error] * 4, abs=1e-16)


def test_phase_error_missing_crossing_fails():
    tsam, crossings = ring_and_tsam([3e-12] * 4)
    gap = np.argmin(np.abs(crossings - tsam[2]))
    with pytest.raises(MeasureError, match="missing"):
        phase_errors(tsam, np.delete(crossings, [gap, gap + 1]), T_OUT)


def test_phase_error_empty_input_fails():
    with pytest.raises(MeasureError, match="no times"):
        phase_errors([], [1e-9, 2e-9], T_OUT)


def test_phase_error_garbled_time_fails():
    with pytest.raises(MeasureError, match="not a number"):
        phase_errors([1e-9, np.nan], [0.5e-9, 1e-9, 1.5e-9], T_OUT)


# COUNTS

def test_count_in_lock_is_the_word_with_crossings_on_tsam():
    tsam, crossings = ring_and_tsam([0.0, 1e-15, -1e-15, 0.0, 0.0])
    counts = counts_per_period(tsam, crossings, T_OUT)
    assert list(counts) == [16] * 4
    assert count_errors(counts, 16) == 0


def test_count_slip_is_counted():
    tsam, crossings = ring_and_tsam([0.0] * 5)
    late = tsam[2] - 0.6 * T_OUT                    # one extra crossing in period 1
    counts = counts_per_period(tsam, np.sort(np.append(crossings, late)), T_OUT)
    assert list(counts) == [16, 17, 16, 16]
    assert count_errors(counts, 16) == 1


def test_count_missing_tsam_edge_shows_as_double_period():
    tsam, crossings = ring_and_tsam([0.0] * 5)
    counts = counts_per_period(np.delete(tsam, 2), crossings, T_OUT)
    assert list(counts) == [16, 32, 16]
    assert count_errors(counts, 16) == 1


def test_count_needs_two_edges():
    with pytest.raises(MeasureError):
        counts_per_period([1e-9], [0.5e-9, 1e-9, 1.5e-9], T_OUT)


# BETA

@pytest.mark.parametrize("beta, offset", [(0.12, 3e-12), (0.24, -5e-12)])
@pytest.mark.parametrize("start", [30e-12, -30e-12])
def test_beta_of_a_decay_with_offset_early_and_late(beta, offset, start):
    errors = decay(start, beta, offset, 8)
    assert beta_from_changes(errors) == pytest.approx(beta, rel=1e-9)


def test_beta_of_a_pure_drift_is_zero():
    errors = 10e-12 + 0.8e-12 * np.arange(10)
    assert beta_from_changes(errors) == pytest.approx(0.0, abs=1e-9)


def test_beta_factor_of_two_is_seen():
    slow = beta_from_changes(decay(25e-12, 0.08, 0, 6))
    fast = beta_from_changes(decay(25e-12, 0.16, 0, 6))
    assert fast / slow == pytest.approx(2.0, rel=1e-9)


def test_beta_needs_three_errors():
    with pytest.raises(MeasureError):
        beta_from_changes([1e-12, 2e-12])


def test_beta_of_a_flat_record_fails():
    with pytest.raises(MeasureError, match="undefined"):
        beta_from_changes([2e-12] * 5)


# CORRECTIONS AFTER A STEP

@pytest.mark.parametrize("step", [25e-12, -25e-12])
def test_corrections_right_sign_early_and_late(step):
    errors = decay(step, 0.12, 2e-12, 6)
    assert wrong_corrections(errors, 2e-12) == 0


def test_corrections_of_a_drift_are_all_wrong():
    errors = 25e-12 + 0.5e-12 * np.arange(6)
    assert wrong_corrections(errors, 0.0) == 5


def test_corrections_of_wrong_sign_are_wrong():
    errors = decay(25e-12, -0.12, 0.0, 6)         # pushes the error away
    assert wrong_corrections(errors, 0.0) == 5


def test_overcorrection_that_changes_sign_is_wrong():
    errors = decay(25e-12, 1.5, 0.0, 6)
    assert wrong_corrections(errors, 0.0) == 5


def test_correction_under_five_percent_is_wrong():
    errors = decay(25e-12, 0.04, 0.0, 6)
    assert wrong_corrections(errors, 0.0) == 5
    assert wrong_corrections(decay(25e-12, 0.06, 0.0, 6), 0.0) == 0


def test_corrections_need_six_errors():
    with pytest.raises(MeasureError):
        wrong_corrections([25e-12, 20e-12], 0.0)


# DRIFT

def test_slope_of_settled_loop_is_small_and_of_drift_is_its_rate():
    settled = decay(30e-12, 0.12, 4e-12, 100)
    assert abs(mean_slope(settled * 1e12, 40)) < 0.01
    drift = 0.3 * np.arange(100)
    assert mean_slope(drift, 40) == pytest.approx(0.3)
    assert mean_slope(-drift, 40) == pytest.approx(-0.3)


def test_slope_needs_enough_periods():
    with pytest.raises(MeasureError):
        mean_slope(np.arange(10.0), 40)


# MODEL AGAINST TRANSISTORS

def test_response_difference_in_percent_of_step():
    transistor = decay(25e-12, 0.12, 0, 20)
    model = decay(25e-12, 0.10, 0, 20)
    expected = np.max(np.abs(model - transistor)) / 25e-12 * 100
    assert response_difference_pct(model, transistor, 25e-12) == pytest.approx(expected)
    assert response_difference_pct(transistor, model, -25e-12) == pytest.approx(expected)
    assert 5 < expected < 10


def test_response_difference_of_unequal_lengths_fails():
    with pytest.raises(MeasureError):
        response_difference_pct(np.zeros(20), np.zeros(19), 25e-12)
