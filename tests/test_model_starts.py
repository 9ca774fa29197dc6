import numpy as np
import pytest

from benches.model import crossing_of, tracker_push
from tools.measure_error import MeasureError

PS = 1e-12
PERIOD = 250 * PS


def test_errors_near_each_crossing():
    errors = np.array([-19, -5, 40, 104, 110, -140, 200]) * PS
    sides, distances = crossing_of(errors, -19 * PS, PERIOD)
    assert list(sides) == [0, 0, 0, 1, 1, 1, 0]
    assert distances / PS == pytest.approx([0, 14, 59, -2, 4, 4, -31], abs=1e-9)


def test_errors_a_whole_period_apart_read_alike():
    errors = np.array([-30, 90]) * PS
    moved = crossing_of(errors + PERIOD, -19 * PS, PERIOD)
    assert list(moved[0]) == list(crossing_of(errors, -19 * PS, PERIOD)[0]) == [0, 1]


def test_garbled_errors_fail():
    with pytest.raises(MeasureError):
        crossing_of([np.nan], 0.0, PERIOD)


def test_tracker_against_the_kick():
    # fine up slows the ring (gain negative), so the drift falls while the kick is negative
    change, against = tracker_push([100, 101, 103], [-1 * PS] * 3, -1.25e6, 4e9)
    assert change == pytest.approx(-1.25e6 * 3 / 4e9 * 4e-9)
    assert against is False
    change, against = tracker_push([103, 101, 100], [-1 * PS] * 3, -1.25e6, 4e9)
    assert change > 0 and against is True


def test_tracker_still_or_one_code_is_not_against():
    assert tracker_push([100, 100], [1 * PS, 1 * PS], -1.25e6, 4e9)[1] is False
    assert tracker_push([100, 101], [1 * PS, 1 * PS], -1.25e6, 4e9)[1] is False


def test_tracker_garbled_fails():
    with pytest.raises(MeasureError):
        tracker_push([100], [1 * PS], -1.25e6, 4e9)
    with pytest.raises(MeasureError):
        tracker_push([100, 101], [1 * PS], -1.25e6, 4e9)
