import numpy as np
import pytest

from model.loop_model import ModelError, supply_step_figures

VDD = 0.7
TIME = np.arange(0, 20001) * 1e-9          # 20 us on a 1 ns grid


def flag(*high):
    """Lock flag at vdd inside each (from, to) interval in us, zero elsewhere."""
    level = np.zeros_like(TIME)
    for start, end in high:
        level[(TIME >= start * 1e-6) & (TIME < end * 1e-6)] = VDD
    return level


def step(size, level, start, end):
    return (size, TIME, level, start * 1e-6, end * 1e-6)


def small_steps():
    # 0.25 mV up and back held, 0.5 mV up drops the flag at 3.05 us
    level = flag((1, 3.05))
    return [step(0.25, level, 2.0, 2.5), step(-0.25, level, 2.5, 3.0), step(0.5, level, 3.0, 3.5)]


def relock_steps(up_us, down_us):
    # 7 mV up at 4 us and back at 10 us, the flag down 20 ns after each step
    level = flag((1, 4.02), (4 + up_us, 10.02), (10 + down_us, 20))
    return [step(7, level, 4, 10), step(-7, level, 10, 20)]


# KNOWN ANSWERS

def test_held_lost_and_relock_from_known_flags():
    figures = supply_step_figures(small_steps() + relock_steps(2.5, 1.1), VDD, 7)
    assert figures["held_mv"] == 0.25
    assert figures["lost_mv"] == 0.5
    assert figures["relock_s"] == pytest.approx(2.5e-6, abs=2e-9)
    assert figures["fell"] == [(0.25, False), (-0.25, False), (0.5, True), (7.0, True), (-7.0, True)]


@pytest.mark.parametrize("up, down", [(2.5, 1.1), (1.1, 2.5)])
def test_relock_is_the_worse_direction_in_either_order(up, down):
    figures = supply_step_figures(small_steps() + relock_steps(up, down), VDD, 7)
    assert figures["relock_s"] == pytest.approx(2.5e-6, abs=2e-9)


def test_size_lost_in_one_direction_only_is_lost():
    level = flag((1, 3.3))
    steps = [step(0.5, level, 2, 2.5), step(-0.5, level, 3, 3.5), step(0.25, level, 1.5, 2)]
    with pytest.raises(ModelError, match="0.25 mV step held but was not made in both"):
        supply_step_figures(steps, VDD)
    steps.append(step(-0.25, level, 2.5, 3))
    figures = supply_step_figures(steps, VDD)
    assert (figures["held_mv"], figures["lost_mv"]) == (0.25, 0.5)
    assert figures["relock_s"] is None


def test_kept_flag_relocks_in_zero_time_and_nothing_lost():
    level = flag((1, 20))
    figures = supply_step_figures([step(7, level, 4, 10), step(-7, level, 10, 20)], VDD, 7)
    assert figures == {"held_mv": 7.0, "lost_mv": None, "relock_s": 0.0, "fell": [(7.0, False), (-7.0, False)]}


def test_flag_that_does_not_rise_again_gives_no_relock():
    level = flag((1, 4.02), (6.5, 10.02))
    figures = supply_step_figures([step(7, level, 4, 10), step(-7, level, 10, 20)], VDD, 7)
    assert figures["relock_s"] is None
    assert (figures["held_mv"], figures["lost_mv"]) == (0.0, 7.0)


def test_relock_is_read_from_the_step_not_from_the_fall():
    figures = supply_step_figures(relock_steps(3.0, 3.0), VDD, 7)
    assert figures["relock_s"] == pytest.approx(3.0e-6, abs=2e-9)


# MISSING OR GARBLED INPUT

def test_no_steps_fail():
    with pytest.raises(ModelError, match="no supply steps"):
        supply_step_figures([], VDD)


def test_relock_size_in_one_direction_fails():
    with pytest.raises(ModelError, match="7 mV step for the relock time"):
        supply_step_figures(relock_steps(2.5, 1.1)[:1], VDD, 7)


def test_step_with_the_flag_down_fails():
    level = flag((5, 20))
    with pytest.raises(ModelError, match="lock flag down"):
        supply_step_figures([step(7, level, 4, 10), step(-7, level, 10, 20)], VDD, 7)


@pytest.mark.parametrize("entry", [
    (7, TIME, "high", 4e-6, 10e-6),
    (7, TIME, flag((1, 20))[:-1], 4e-6, 10e-6),
    (7, TIME[::-1], flag((1, 20)), 4e-6, 10e-6),
    (7, TIME, np.where(TIME > 5e-6, np.nan, VDD), 4e-6, 10e-6),
    (7, TIME, flag((1, 20)), 4e-6, 25e-6),
    (0, TIME, flag((1, 20)), 4e-6, 10e-6),
    (7, TIME, flag((1, 20))),
])
def test_garbled_step_fails(entry):
    with pytest.raises(ModelError):
        supply_step_figures([entry], VDD)


def test_relock_from_one_direction_when_allowed():
    figures = supply_step_figures(relock_steps(2.5, 1.1)[:1] + small_steps(), VDD, 7, relock_both=False)
    assert figures["relock_s"] == pytest.approx(2.5e-6, abs=2e-9)
    assert (figures["held_mv"], figures["lost_mv"]) == (0.25, 0.5)


def test_relock_size_never_stepped_fails():
    with pytest.raises(ModelError, match="no 7 mV step"):
        supply_step_figures(small_steps(), VDD, 7, relock_both=False)
