import numpy as np
import pytest

from tools.kick_margin import kick_margin
from tools.measure_error import MeasureError

PS = 1e-12


def line(slope, lock=-18 * PS, standing=0.4 * PS):
    errors = np.arange(-60, 30, 4) * PS
    return errors, standing - slope * (errors - lock), lock


def test_straight_line_gives_its_slope():
    errors, kicks, lock = line(0.12)
    margin, late, early = kick_margin(errors, kicks, lock)
    assert margin == pytest.approx(0.12, rel=1e-9)
    assert late == pytest.approx(0.12, rel=1e-9)
    assert early == pytest.approx(0.12, rel=1e-9)


def test_standing_kick_is_taken_off():
    # the same line with 1 ps of standing kick at the lock point
    errors, kicks, lock = line(0.06, standing=1.0 * PS)
    assert kick_margin(errors, kicks, lock)[0] == pytest.approx(0.06, rel=1e-9)


def saturated(late_level, early_level, lock=-20 * PS):
    """Restoring kick that is linear to 10 ps and held beyond, to each side's own level."""
    errors = np.arange(-70, 30, 2) * PS
    offset = errors - lock
    kicks = np.where(offset > 0, -np.minimum(offset, 10 * PS) / (10 * PS) * late_level,
                     np.minimum(-offset, 10 * PS) / (10 * PS) * early_level)
    return errors, kicks, lock


def test_side_that_saturates_sets_the_margin_late():
    # 1.2 ps held to 36 ps gives 1.2 / 36
    errors, kicks, lock = saturated(1.2 * PS, 2.4 * PS)
    margin, late, early = kick_margin(errors, kicks, lock)
    assert late == pytest.approx(1.2 / 36, rel=1e-6)
    assert early == pytest.approx(2.4 / 36, rel=1e-6)
    assert margin == pytest.approx(late)


def test_side_that_saturates_sets_the_margin_early():
    errors, kicks, lock = saturated(2.4 * PS, 1.2 * PS)
    margin, late, early = kick_margin(errors, kicks, lock)
    assert early == pytest.approx(1.2 / 36, rel=1e-6)
    assert late == pytest.approx(2.4 / 36, rel=1e-6)
    assert margin == pytest.approx(early)


def test_fade_inside_the_span_is_found_between_points():
    # the late side peaks at 20 ps and fades to 0.9 ps at 36 ps, read between table points
    lock = 0.0
    errors = np.array([-40, -20, 0, 20, 40]) * PS
    kicks = np.array([4.0, 2.0, 0.0, -2.0, -0.5]) * PS
    margin, late, early = kick_margin(errors, kicks, lock)
    assert late == pytest.approx(((2.0 - 1.5 * 16 / 20) / 36), rel=1e-6)
    assert early == pytest.approx(0.1, rel=1e-6)
    assert margin == pytest.approx(late)


def test_pushing_side_gives_a_negative_margin():
    errors, kicks, lock = saturated(-0.5 * PS, 2.0 * PS)
    assert kick_margin(errors, kicks, lock)[0] < 0


def test_table_short_of_36_ps_fails_on_either_side():
    errors, kicks, lock = line(0.12)
    with pytest.raises(MeasureError, match="does not reach"):
        kick_margin(errors, kicks, errors[-1] - 35 * PS)
    with pytest.raises(MeasureError, match="does not reach"):
        kick_margin(errors, kicks, errors[0] + 35 * PS)


def test_garbled_tables_fail():
    errors, kicks, lock = line(0.12)
    with pytest.raises(MeasureError):
        kick_margin(errors[::-1], kicks[::-1], lock)
    with pytest.raises(MeasureError):
        kick_margin(errors, kicks[:-1], lock)
    bad = kicks.copy()
    bad[5] = np.nan
    with pytest.raises(MeasureError):
        kick_margin(errors, bad, lock)
    with pytest.raises(MeasureError):
        kick_margin(errors, kicks, float("nan"))
    with pytest.raises(MeasureError):
        kick_margin(errors[:2], kicks[:2], lock)
