import pytest

from benches import loop

PS = 1e-12


def test_step_crosses_the_zero_from_a_late_lock_point():
    # tt: lock point -13.45 ps, kick zero -18.97 ps
    assert loop.step_toward_zero(-13.45 * PS, -18.97 * PS) == pytest.approx(-30 * PS, rel=1e-12, abs=0)


def test_step_crosses_the_zero_from_an_early_lock_point():
    # ss: lock point -22.28 ps, kick zero -16.22 ps
    assert loop.step_toward_zero(-22.28 * PS, -16.22 * PS) == pytest.approx(30 * PS, rel=1e-12, abs=0)


def test_step_lands_inside_the_restoring_range_both_ways():
    for lock_point, zero in ((-10.30, -13.21), (-22.28, -16.22), (-13.45, -18.97)):
        after = lock_point * PS + loop.step_toward_zero(lock_point * PS, zero * PS)
        assert abs(after - zero * PS) < 30 * PS
        assert abs(after - lock_point * PS) == pytest.approx(loop.STEP, rel=1e-12, abs=0)
