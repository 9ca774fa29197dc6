import numpy as np
import pytest

from benches import kick

PERIOD = 250e-12
DELAY = 120e-12


def start():
    return {"period": PERIOD, "cycles": 3, "delay": DELAY, "last": (0.0, 2.0e-9), "rises": [0.05e-9, 0.8e-9, 1.55e-9]}


def quiet_plan(aims):
    plan = kick.Plan([])
    plan.points = [(aim, 0, False) for aim in aims]
    return plan


def crossings_hit(rises, aims, turns):
    """Ring crossings that the placed edges aim at, from the start's phase-before crossing."""
    crossing = start()["last"][1] + PERIOD + np.cumsum(turns) * PERIOD
    return np.asarray(rises[3:]) + DELAY - np.asarray(aims) - crossing


def test_three_periods_an_edge_by_default():
    aims = [-20e-12, 10e-12, -5e-12, 25e-12]
    rises, codes, enables = kick.place(quiet_plan(aims), start())
    assert rises[:3] == start()["rises"]
    assert np.allclose(crossings_hit(rises, aims, [3, 3, 3, 3]), 0, atol=1e-18)
    assert codes == [0] * 7 and enables == [False] * 7


def test_short_spacing_adds_a_period_after_a_late_edge():
    aims = [-20e-12, 10e-12, -5e-12, -30e-12, 25e-12, -13e-12]
    rises, _, _ = kick.place(quiet_plan(aims), start(), short=True)
    # two periods an edge, three after the edges aimed at +10 and +25 ps
    assert np.allclose(crossings_hit(rises, aims, [2, 2, 3, 2, 2, 3]), 0, atol=1e-18)
    gaps = np.diff(rises[3:])
    assert gaps[1] - gaps[0] == pytest.approx(PERIOD + (-5e-12 - 10e-12) - (10e-12 + 20e-12), abs=1e-18)


def test_restoring_kick_is_predicted_into_the_next_edge():
    plan = kick.Plan([])
    plan.points = [(-30e-12, 3, True), (-13e-12, 0, False)]
    rises, codes, enables = kick.place(plan, start(), short=True)
    moved = kick.BETA_GUESS * kick.SPAN_GUESS * np.tanh((-30e-12 - kick.ZERO_GUESS) / kick.SPAN_GUESS)
    assert moved < 0
    assert np.allclose(crossings_hit(rises, [-30e-12, -13e-12], [2, 2]), [0, moved], atol=1e-18)
    assert codes[3:] == [3, 0] and enables[3:] == [True, False]
