import numpy as np
import pytest

from benches import loop
from tools.measure_error import MeasureError

PS = 1e-12
OFFSETS = np.arange(-70, 40, 5) * PS


def kick_curve(late_level, early_level, zero=-18 * PS):
    """Restoring kick, linear to 10 ps from its zero and held beyond at each side's own level."""
    offset = OFFSETS - zero
    return np.where(offset > 0, -np.minimum(offset, 10 * PS) / (10 * PS) * late_level,
                    np.minimum(-offset, 10 * PS) / (10 * PS) * early_level)


def test_step_goes_late_when_the_late_side_is_weaker():
    kicks = kick_curve(1.2 * PS, 2.6 * PS)
    assert loop.step_toward_weaker_side(-18 * PS, OFFSETS, kicks) == pytest.approx(loop.STEP, rel=1e-12)


def test_step_goes_early_when_the_early_side_is_weaker():
    kicks = kick_curve(2.6 * PS, 1.2 * PS)
    assert loop.step_toward_weaker_side(-18 * PS, OFFSETS, kicks) == pytest.approx(-loop.STEP, rel=1e-12)


def test_step_follows_the_lock_point_off_the_zero():
    # a symmetric kick is weaker on the side that the lock point leans to, net of its standing kick
    kicks = kick_curve(2.0 * PS, 2.0 * PS)
    assert loop.step_toward_weaker_side(-13 * PS, OFFSETS, kicks) > 0
    assert loop.step_toward_weaker_side(-23 * PS, OFFSETS, kicks) < 0


def test_table_short_of_the_span_fails():
    kicks = kick_curve(1.2 * PS, 2.6 * PS)
    with pytest.raises(MeasureError):
        loop.step_toward_weaker_side(10 * PS, OFFSETS, kicks)
