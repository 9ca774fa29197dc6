import numpy as np
import pytest

from benches.loop_full import (beta_near_zero, correction_signs, fine_code, kick_zero, predicted_errors,
                               settle_period)
from tools.measure_error import MeasureError

PS = 1e-12
OFFSETS = np.array([-30, -22, -18, -14, -10, -6, 0, 10, 20, 30]) * PS


def saturating(offsets, zero, beta, saturation):
    """Restoring kick, linear with slope -beta near zero and saturating at saturation."""
    return -saturation * np.tanh(beta * (np.asarray(offsets) - zero) / saturation)


# KICK ZERO

@pytest.mark.parametrize("zero", [-15 * PS, -8 * PS])
def test_kick_zero_and_slope(zero):
    kicks = saturating(OFFSETS, zero, 0.13, 2 * PS)
    found, slope = kick_zero(OFFSETS, kicks)
    assert found == pytest.approx(zero, abs=0.3 * PS)
    assert -slope == pytest.approx(0.13, rel=0.05)


def test_kick_zero_any_order():
    kicks = saturating(OFFSETS, -12 * PS, 0.13, 2 * PS)
    order = np.array([9, 0, 4, 2, 7, 1, 8, 3, 6, 5])
    assert kick_zero(OFFSETS[order], kicks[order])[0] == pytest.approx(kick_zero(OFFSETS, kicks)[0], abs=1e-18)


def test_kick_zero_between_sparse_points():
    offsets = np.array([-30, -10, 10, 30]) * PS
    kicks = -0.1 * (offsets - 2 * PS)
    found, slope = kick_zero(offsets, kicks)
    assert found == pytest.approx(2 * PS, abs=1e-18)
    assert slope == pytest.approx(-0.1)


def test_kick_zero_pushing_away_fails():
    with pytest.raises(MeasureError):
        kick_zero(OFFSETS, -saturating(OFFSETS, -12 * PS, 0.13, 2 * PS))


def test_kick_zero_without_sign_change_fails():
    with pytest.raises(MeasureError):
        kick_zero(OFFSETS, np.full(OFFSETS.size, 1 * PS))


def test_kick_zero_garbled_fails():
    with pytest.raises(MeasureError):
        kick_zero(OFFSETS, np.zeros(3))


# PREDICTION

def test_prediction_linear_decay():
    kicks = -0.12 * (OFFSETS + 12 * PS)
    errors = predicted_errors(OFFSETS, kicks, 18 * PS, 0.0, 20)
    assert errors == pytest.approx(-12 * PS + 30 * PS * 0.88 ** np.arange(20), abs=1e-18)


def test_prediction_drift_moves_the_lock_point_early():
    kicks = -0.1 * OFFSETS
    errors = predicted_errors(OFFSETS, kicks, 0.0, 0.5 * PS, 200)
    assert errors[-1] == pytest.approx(5 * PS, rel=1e-3)


def test_prediction_saturated_rate():
    kicks = saturating(OFFSETS, 0.0, 0.13, 1 * PS)
    errors = predicted_errors(OFFSETS, kicks, 30 * PS, 0.0, 5)
    assert np.diff(errors) == pytest.approx([-1 * PS] * 4, abs=0.05 * PS)


def test_settle_period():
    errors = np.array([30, 20, 10, 4, 1.5, 0.8, 0.5, 0.4]) * PS
    assert settle_period(errors, 1 * PS) == 5
    assert settle_period(errors[::-1], 1 * PS) == 7
    assert settle_period(np.full(5, 3 * PS), 1 * PS) == 0
    with pytest.raises(MeasureError):
        settle_period([])


# CORRECTIONS

@pytest.mark.parametrize("side", [1, -1])
def test_corrections_toward_the_zero(side):
    zero = -12 * PS
    errors = zero + side * 30 * PS * 0.9 ** np.arange(8)
    signs, wrong = correction_signs(errors, zero)
    assert list(signs) == [-side] * 5
    assert wrong == 0


def test_correction_away_from_the_zero_counts():
    zero = 0.0
    errors = np.array([30, 28, 29, 27, 27, 25]) * PS
    signs, wrong = correction_signs(errors, zero)
    assert list(signs) == [-1, 1, -1, 0, -1]
    assert wrong == 2


def test_correction_against_the_wrong_zero_counts():
    errors = np.array([10, 9, 8, 7, 6, 5]) * PS
    assert correction_signs(errors, 0.0)[1] == 0
    assert correction_signs(errors, 20 * PS)[1] == 5


def test_corrections_too_few_fail():
    with pytest.raises(MeasureError):
        correction_signs(np.array([3, 2, 1]) * PS, 0.0)


# BETA

@pytest.mark.parametrize("beta", [0.12, 0.06])
def test_beta_after_the_saturated_part(beta):
    zero = -12 * PS
    offsets = np.linspace(-60, 60, 121) * PS
    kicks = saturating(offsets, zero, beta, 1.5 * PS)
    errors = predicted_errors(offsets, kicks, zero + 30 * PS, 0.0, 60)
    assert beta_near_zero(errors, zero, linear=4 * PS) == pytest.approx(beta, rel=0.15)


def test_beta_stops_at_a_jump_out():
    zero = 0.0
    errors = np.concatenate([4 * PS * 0.9 ** np.arange(4), [40 * PS, 4 * PS, 3.6 * PS]])
    assert beta_near_zero(errors, zero, linear=8 * PS, points=8) == pytest.approx(0.1, rel=1e-6)


def test_beta_never_near_the_zero_fails():
    with pytest.raises(MeasureError):
        beta_near_zero(np.array([30, 29, 28, 27]) * PS, 0.0)


# FINE CODE

def test_fine_code_from_the_code_lines():
    vdd = 0.7
    code = 0b10110110
    time = np.array([0.0, 1e-9, 2e-9])
    wave = {"time": time}
    for i in range(8):
        wave[f"v(xtop.fine{i})"] = np.array([0.0, vdd if (code >> i) & 1 else 0.0, 0.0])
    assert fine_code(wave, vdd, 1e-9) == 182
    assert fine_code(wave, vdd, 0.0) == 0
