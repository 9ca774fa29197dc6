import numpy as np
import pytest

from tools.measure_error import MeasureError
from tools.spur import amplitude_sum_dbc, kick_zero_and_beta, ref_spur_dbc, skew_spur_dbc

F_CARRIER = 4e9
F_REF = 250e6


def modulated(amplitude, references=8, phase=0.3, start=2e-9):
    n = np.arange(16 * references)
    t = start + n / F_CARRIER
    return t + amplitude * np.sin(2 * np.pi * F_REF * (t - start) + phase)


def test_one_ps_gives_minus_38():
    assert ref_spur_dbc(modulated(1e-12), F_CARRIER, F_REF) == pytest.approx(-38.0, abs=0.3)


def test_half_amplitude_is_6_db_lower():
    full = ref_spur_dbc(modulated(1e-12), F_CARRIER, F_REF)
    half = ref_spur_dbc(modulated(0.5e-12), F_CARRIER, F_REF)
    assert full - half == pytest.approx(6.02, abs=0.05)


def test_partial_reference_period_is_dropped():
    # 8.5 reference periods of edges: the last half period must not leak
    edges = modulated(1e-12, references=9)[: 16 * 8 + 8]
    assert ref_spur_dbc(edges, F_CARRIER, F_REF) == pytest.approx(-38.02, abs=0.02)


def test_other_tones_are_rejected():
    # a 2 ps tone at twice f_ref and a constant offset do not reach the f_ref bin
    t = modulated(0)
    edges = t + 2e-12 * np.sin(2 * np.pi * 2 * F_REF * t) + 10e-12
    edges = edges + 0.1e-12 * np.sin(2 * np.pi * F_REF * t)
    assert ref_spur_dbc(edges, F_CARRIER, F_REF) == pytest.approx(-58.0, abs=0.1)


def test_clean_clock():
    assert ref_spur_dbc(modulated(0), F_CARRIER, F_REF) < -150


def test_too_short():
    with pytest.raises(MeasureError, match="2 whole periods"):
        ref_spur_dbc(modulated(1e-12)[:31], F_CARRIER, F_REF)


def test_missing_edge():
    edges = np.delete(modulated(1e-12), 40)
    with pytest.raises(MeasureError, match="missed edge"):
        ref_spur_dbc(edges, F_CARRIER, F_REF)


# STANDING SKEW

def test_skew_spur_known_answer():
    # 4 GHz, beta 0.16 and 2 ps: 1.28e-3 rad, -57.86 dBc
    assert skew_spur_dbc(4e9, 0.16, 2e-12) == pytest.approx(-57.856, abs=0.01)


def test_skew_spur_doubles_with_beta_and_with_skew():
    base = skew_spur_dbc(4e9, 0.12, 3e-12)
    assert skew_spur_dbc(4e9, 0.24, 3e-12) - base == pytest.approx(6.021, abs=0.001)
    assert skew_spur_dbc(4e9, 0.12, 6e-12) - base == pytest.approx(6.021, abs=0.001)


def test_skew_spur_takes_either_sign_of_skew():
    assert skew_spur_dbc(4e9, 0.13, -7.1e-12) == pytest.approx(skew_spur_dbc(4e9, 0.13, 7.1e-12))


def test_no_skew_gives_no_spur():
    assert skew_spur_dbc(4e9, 0.13, 0.0) == float("-inf")


@pytest.mark.parametrize("args", [(4e9, 0.0, 2e-12), (4e9, -0.13, 2e-12), (4e9, 1.5, 2e-12), (0.0, 0.13, 2e-12),
                                  (4e9, float("nan"), 2e-12), (4e9, 0.13, float("inf"))])
def test_skew_spur_garbled_input_fails(args):
    with pytest.raises(MeasureError):
        skew_spur_dbc(*args)


def test_amplitude_sum():
    # equal spurs add 6 dB, a spur 20 dB down adds 0.83 dB
    assert amplitude_sum_dbc(-50.0, -50.0) == pytest.approx(-43.979, abs=0.001)
    assert amplitude_sum_dbc(-40.0, -60.0) == pytest.approx(-39.172, abs=0.001)
    assert amplitude_sum_dbc(-60.0, -40.0) == pytest.approx(-39.172, abs=0.001)
    assert amplitude_sum_dbc(-45.0, float("-inf")) == pytest.approx(-45.0)


@pytest.mark.parametrize("levels", [(), (-50.0, float("nan")), (float("inf"), -50.0)])
def test_amplitude_sum_garbled_input_fails(levels):
    with pytest.raises(MeasureError):
        amplitude_sum_dbc(*levels)


OFFSETS = [x * 1e-12 for x in (-30, -20, -15, -10, 0, 15, 30)]


def curve(zero, beta):
    return [1.5e-12 * np.tanh(-beta * (x - zero) / 1.5e-12) for x in OFFSETS]


def test_kick_zero_and_beta_from_the_curve():
    zero, beta = kick_zero_and_beta(OFFSETS, curve(-13e-12, 0.13))
    assert zero == pytest.approx(-13e-12, abs=0.3e-12)
    assert beta == pytest.approx(0.13, rel=0.1)
    # twice the slope reads twice the beta
    _, double = kick_zero_and_beta(OFFSETS, curve(-13e-12, 0.26))
    assert double / beta == pytest.approx(2.0, rel=0.15)


def test_kick_zero_on_the_other_side():
    # a 15 ps segment of a bowed curve reads the zero within 1 ps
    zero, _ = kick_zero_and_beta(OFFSETS, curve(+5e-12, 0.13))
    assert zero == pytest.approx(5e-12, abs=1e-12)


def test_kick_that_pushes_away_fails():
    with pytest.raises(MeasureError, match="0 times"):
        kick_zero_and_beta(OFFSETS, [-k for k in curve(-13e-12, 0.13)])


@pytest.mark.parametrize("offsets, kicks", [(OFFSETS, [1e-12] * 6), (OFFSETS[::-1], [1e-12] * 7),
                                            (OFFSETS, [1e-12, float("nan")] + [0.0] * 5)])
def test_kick_garbled_input_fails(offsets, kicks):
    with pytest.raises(MeasureError):
        kick_zero_and_beta(offsets, kicks)
