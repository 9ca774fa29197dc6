from dataclasses import replace

import numpy as np
import pytest

from benches import kick
from benches.beta import kick_table, model_step_beta, slope_near
from benches.blocks import Preset
from benches.deck import BenchError
from benches.kick import KICK_FIRST, start_from_preset
from model.loop_model import Params
from tools.measure_error import MeasureError

PERIOD = 250e-12


def preset(ring, f_ring=1 / PERIOD):
    return Preset(band=9, fine=181, strength=3, gain=-1.4e6, f_ring=f_ring, tolerance=1e6, ring=np.asarray(ring),
                  edge=0.5e-9, tsam_delay=60e-12, refb_delay=25e-12, refb_edge=15e-12)


# PLACING FROM THE PRESET

def test_start_lands_the_first_edge_after_the_start_up():
    ring = 0.013e-9 + PERIOD * np.arange(23)
    start = start_from_preset(preset(ring))
    assert start["cycles"] == 3
    assert start["refb_tsam"] == pytest.approx(35e-12)
    # the anchor is a crossing of the timing run moved by whole periods
    turns = (start["last"][1] - ring[0]) / PERIOD
    assert turns == pytest.approx(round(turns), abs=1e-9)
    # as kick_run places its first edge, aimed at the kick zero's guess
    crossing = start["last"][1] + PERIOD + start["cycles"] * PERIOD
    while crossing - kick.ZERO_GUESS - start["delay"] < KICK_FIRST - PERIOD / 2:
        crossing += PERIOD
    rise = crossing + kick.ZERO_GUESS - start["delay"]
    assert KICK_FIRST - PERIOD / 2 <= rise < KICK_FIRST + PERIOD / 2


def test_start_without_settled_crossings_fails():
    with pytest.raises(BenchError):
        start_from_preset(preset([0.1e-9, 0.2e-9]))


# KICK TABLE AND SLOPE

def test_slope_within_the_fit_of_a_known_line():
    errors = np.array([-25, -21, -17, -13, -9]) * 1e-12
    kicks = -0.13 * (errors + 18e-12)
    zero, slope = slope_near(errors, kicks, 6e-12)
    assert zero == pytest.approx(-18e-12, abs=1e-15)
    assert slope == pytest.approx(-0.13, rel=1e-6)


def test_slope_from_the_pair_either_side_when_the_fit_holds_one_point():
    # only -21 ps lies within 6 ps of the zero at -26 ps, so the pair either side is taken
    errors = np.array([-33, -21, -11, -1]) * 1e-12
    kicks = -0.13 * (errors + 26e-12)
    kicks[-1] = -1.5e-12                     # a saturated end does not enter the slope
    zero, slope = slope_near(errors, kicks, 6e-12)
    assert zero == pytest.approx(-26e-12, abs=1e-15)
    assert slope == pytest.approx(-0.13, rel=1e-6)


def test_pushing_curve_fails_either_way():
    errors = np.array([-33, -21, -11, -1]) * 1e-12
    with pytest.raises(MeasureError):
        slope_near(errors, 0.13 * (errors + 26e-12), 6e-12)
    with pytest.raises(MeasureError):
        slope_near(errors, 0.13 * (errors + 16e-12), 20e-12)


def test_kick_table_in_rising_error():
    errors, kicks = kick_table(np.array([3e-12, -5e-12, 0.0]), np.array([-0.4e-12, 0.6e-12, 0.0]))
    assert list(errors) == [-5e-12, 0.0, 3e-12]
    assert list(kicks) == [0.6e-12, 0.0, -0.4e-12]


def test_kick_table_with_a_repeated_error_fails():
    with pytest.raises(MeasureError):
        kick_table(np.array([1e-12, 1e-12]), np.array([0.0, -0.1e-12]))


# MODEL STEP

OFFSETS = [x * 1e-12 for x in (-75, -60, -30, -15, 0, 15, 30, 60, 75)]


def sawtooth(offsets, early, late):
    """Kick of slope early below its zero at 0 and late above it, repeating every half period."""
    wrapped = np.mod(np.asarray(offsets) + 62.5e-12, 125e-12) - 62.5e-12
    return list(np.where(wrapped < 0, -early * wrapped, -late * wrapped))


def linear_params(beta, offset_hz):
    return Params(f_free_hz=4e9 + offset_hz, fine0=128, fine_gain_hz=-1.25e6, kick_offsets_s=OFFSETS,
                  kick_s=sawtooth(OFFSETS, beta, beta), tsam_delay_s=60e-12, band=10, strength=3, vdd=0.7)


@pytest.mark.parametrize("beta", [0.13, 0.06])
def test_model_beta_of_a_straight_kick_both_ways(tmp_path, beta):
    found, each, _ = model_step_beta(tmp_path, linear_params(beta, 0.5e6))
    assert found == pytest.approx(beta, abs=0.003)
    assert each == pytest.approx([beta, beta], abs=0.003)


def test_model_beta_averages_a_steeper_early_side(tmp_path):
    # 0.16 on the early side and 0.10 on the late side of a zero at 0
    params = replace(linear_params(0.13, 0.0), kick_s=sawtooth(OFFSETS, 0.16, 0.10))
    found, (late, early), _ = model_step_beta(tmp_path, params)
    assert late < found < early
    assert late == pytest.approx(0.10, abs=0.015) and early == pytest.approx(0.16, abs=0.015)
