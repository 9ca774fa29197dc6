import numpy as np
import pytest

from tools.measure_error import MeasureError
from tools.pulse import min_pulse_pct

PERIOD = 250e-12


def duty_clock(duty, cycles=8):
    rises = np.arange(cycles) * PERIOD
    return rises, rises + duty * PERIOD


def test_sixty_forty_low_is_short():
    rises, falls = duty_clock(0.6)
    shortest = min_pulse_pct(rises, falls, PERIOD, 0)
    assert shortest.pct == pytest.approx(40)
    assert shortest.level == "low"


def test_swapped_edges_swap_the_answer():
    rises, falls = duty_clock(0.6)
    shortest = min_pulse_pct(falls, rises, PERIOD, 0)
    assert shortest.pct == pytest.approx(40)
    assert shortest.level == "high"


def test_forty_sixty_high_is_short():
    rises, falls = duty_clock(0.4)
    shortest = min_pulse_pct(rises, falls, PERIOD, 0)
    assert shortest.pct == pytest.approx(40)
    assert shortest.level == "high"


@pytest.mark.parametrize("where", [1, 6])
def test_narrow_pulse_first_and_last(where):
    # one high time of 30 % and one low time of 44 %, in both orders
    rises, falls = duty_clock(0.5)
    falls[where] = rises[where] + 0.30 * PERIOD
    other = 7 - where
    falls[other] = rises[other] + 0.56 * PERIOD
    shortest = min_pulse_pct(rises, falls, PERIOD, 0)
    assert shortest.pct == pytest.approx(30)
    assert shortest.level == "high"
    assert shortest.start == pytest.approx(rises[where])

    falls[where] = rises[where] + 0.70 * PERIOD
    shortest = min_pulse_pct(rises, falls, PERIOD, 0)
    assert shortest.pct == pytest.approx(30)
    assert shortest.level == "low"
    assert shortest.start == pytest.approx(falls[where])


def test_percent_of_nominal_period():
    rises, falls = duty_clock(0.5)
    assert min_pulse_pct(rises, falls, 2 * PERIOD, 0).pct == pytest.approx(25)


def test_pulses_before_t_from_are_ignored():
    rises, falls = duty_clock(0.5)
    falls[1] = rises[1] + 0.1 * PERIOD
    assert min_pulse_pct(rises, falls, PERIOD, rises[2]).pct == pytest.approx(50)
    assert min_pulse_pct(rises, falls, PERIOD, rises[1]).pct == pytest.approx(10)


def test_unpaired_edge():
    rises, falls = duty_clock(0.5)
    with pytest.raises(MeasureError, match="unpaired"):
        min_pulse_pct(rises, np.delete(falls, 3), PERIOD, 0)


def test_out_of_order_edges():
    rises, falls = duty_clock(0.5)
    with pytest.raises(MeasureError, match="increasing"):
        min_pulse_pct(rises[::-1], falls, PERIOD, 0)


def test_no_pulse_after_t_from():
    rises, falls = duty_clock(0.5)
    with pytest.raises(MeasureError, match="no whole pulse"):
        min_pulse_pct(rises, falls, PERIOD, 1e-6)
