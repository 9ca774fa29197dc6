import numpy as np
import pytest

from tools.duty import clock_timing, largest_signed
from tools.edges import crossings
from tools.measure_error import MeasureError

PERIOD = 250e-12


def edges(duty, cycles=6, period=PERIOD, offset=0.0):
    rises = offset + np.arange(cycles + 1) * period
    return rises, rises[:-1] + duty * period


def test_known_duty_and_period():
    rises, falls = edges(0.47)
    clock = clock_timing(rises, falls, 0)
    assert clock.duty_pct == pytest.approx(47, abs=1e-9)
    assert clock.period == pytest.approx(PERIOD, rel=1e-12, abs=0)
    assert clock.cycles == 6


def test_swapped_edges_give_the_complement():
    rises, falls = edges(0.47, cycles=7)
    assert clock_timing(falls, rises, 0).duty_pct == pytest.approx(53, abs=1e-9)


def test_period_is_not_halved_or_doubled():
    rises, falls = edges(0.5, period=2 * PERIOD)
    assert clock_timing(rises, falls, 0).period == pytest.approx(2 * PERIOD, rel=1e-12, abs=0)


def test_average_over_unequal_periods():
    # high times of 100 and 140 ps over periods of 250 and 270 ps
    rises = np.array([0.0, 250e-12, 520e-12])
    falls = np.array([100e-12, 390e-12])
    assert clock_timing(rises, falls, 0).duty_pct == pytest.approx(100 * 240 / 520, abs=1e-9)


def test_periods_before_t_from_are_left_out():
    rises, falls = edges(0.5)
    falls[0] = rises[0] + 0.1 * PERIOD
    assert clock_timing(rises, falls, rises[1]).duty_pct == pytest.approx(50, abs=1e-9)
    assert clock_timing(rises, falls, rises[1]).cycles == 5


def test_sampled_clock_through_crossings():
    t = np.arange(0, 8 * PERIOD, 0.5e-12)
    phase = (t / PERIOD) % 1
    v = np.where(phase < 0.52, 0.7, 0.0)
    rises = crossings(t, v, 0.35, "rise")
    falls = crossings(t, v, 0.35, "fall")
    clock = clock_timing(rises, falls, 0)
    assert clock.duty_pct == pytest.approx(52, abs=0.3)
    assert 1 / clock.period == pytest.approx(4e9, rel=1e-3)


def test_missing_fall():
    rises, falls = edges(0.5)
    with pytest.raises(MeasureError, match="0 falls"):
        clock_timing(rises, np.delete(falls, 2), 0)


def test_extra_fall():
    rises, falls = edges(0.5)
    with pytest.raises(MeasureError, match="2 falls"):
        clock_timing(rises, np.sort(np.append(falls, falls[3] + 10e-12)), 0)


def test_too_few_periods():
    rises, falls = edges(0.5, cycles=3)
    with pytest.raises(MeasureError, match="fewer than 4"):
        clock_timing(rises, falls, 0, least=4)
    with pytest.raises(MeasureError, match="0 whole periods"):
        clock_timing(rises, falls, 10 * PERIOD)


@pytest.mark.parametrize("garbled", [np.array([3.0, 2.0, 1.0]), np.array([0.0, np.nan, 1.0]),
                                     np.zeros((2, 2))])
def test_garbled_edges(garbled):
    rises, falls = edges(0.5)
    with pytest.raises(MeasureError, match="increasing"):
        clock_timing(garbled, falls, 0)
    with pytest.raises(MeasureError, match="increasing"):
        clock_timing(rises, garbled, 0)


def test_largest_signed_in_both_orders():
    assert largest_signed([-0.3, 0.2]) == -0.3
    assert largest_signed([0.2, -0.3]) == -0.3
    assert largest_signed([0.3, -0.2]) == 0.3
    assert largest_signed([-0.2, 0.3]) == 0.3


@pytest.mark.parametrize("garbled", [[], [0.1, np.nan], [[0.1, 0.2]]])
def test_largest_signed_garbled(garbled):
    with pytest.raises(MeasureError):
        largest_signed(garbled)
