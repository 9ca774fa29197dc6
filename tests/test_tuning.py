import numpy as np
import pytest

from tools.measure_error import MeasureError
from tools.tuning import band_overlap, pair_crossings, supply_sensitivity, window_frequency

STEP = 0.5e-12


def ring(frequency, t_stop, vdd=0.7):
    t = np.arange(0, t_stop, STEP)
    phases = [vdd / 2 + 0.3 * np.sin(2 * np.pi * frequency * t - np.pi * k / 4) for k in range(8)]
    return t, phases


def test_frequency_known_answer():
    t, phases = ring(4.0e9, 3e-9)
    edges = pair_crossings(t, phases)
    assert window_frequency(edges, 1.0e-9, 2.0e-9) == pytest.approx(4.0e9, rel=1e-5)


def test_frequency_is_not_halved_by_both_directions():
    # a window a little over one period still holds whole periods from several pairs
    t, phases = ring(3.0e9, 3e-9)
    edges = pair_crossings(t, phases)
    assert window_frequency(edges, 1.0e-9, 1.0e-9 + 1.3 / 3.0e9) == pytest.approx(3.0e9, rel=1e-4)


def test_stopped_ring_fails():
    t = np.arange(0, 2e-9, STEP)
    flat = [np.full(t.size, 0.35 + 0.1 * (k < 4)) for k in range(8)]
    with pytest.raises(MeasureError, match="latched"):
        window_frequency(pair_crossings(t, flat), 0.5e-9, 1.5e-9)


def test_missing_phase_fails():
    t, phases = ring(4.0e9, 1e-9)
    with pytest.raises(MeasureError, match="eight"):
        pair_crossings(t, phases[:7])


def test_empty_window_fails():
    t, phases = ring(4.0e9, 1e-9)
    with pytest.raises(MeasureError, match="empty"):
        window_frequency(pair_crossings(t, phases), 0.6e-9, 0.5e-9)


def test_overlap_known_answer():
    # bands 0 and 1 share 0.1 of 0.4, bands 1 and 2 share 0.05 of the smaller range 0.35
    fine_top = [4.0, 3.7, 3.4]
    fine_zero = [4.4, 4.1, 3.75]
    overlap, band = band_overlap(fine_zero, fine_top)
    assert overlap == pytest.approx(0.05 / 0.35)
    assert band == 1


@pytest.mark.parametrize("reverse", [False, True])
def test_overlap_picks_least_in_either_order(reverse):
    top = np.array([5.0, 4.6, 4.2, 3.8])
    bottom = top - 0.6
    bottom[2] = top[2] - 0.45            # band 2 shares only 0.05 with band 3
    if reverse:
        top, bottom = top[::-1], bottom[::-1]
    overlap, band = band_overlap(bottom, top)
    assert overlap == pytest.approx(0.05 / 0.45)
    assert band == (0 if reverse else 2)


def test_gap_is_negative():
    overlap, _ = band_overlap([4.0, 3.5], [4.4, 3.9])
    assert overlap == pytest.approx(-0.25)


def test_overlap_garbled_input():
    with pytest.raises(MeasureError):
        band_overlap([4.0, 3.5], [4.4])
    with pytest.raises(MeasureError):
        band_overlap([4.0, np.nan], [4.4, 3.9])
    with pytest.raises(MeasureError, match="does not move"):
        band_overlap([4.0, 3.9], [4.4, 3.9])


def test_supply_sensitivity_known_answer():
    # 2.4 % of frequency across 2 % of supply either side
    assert supply_sensitivity(3.952e9, 4.0e9, 4.048e9, 0.686, 0.7, 0.714) == pytest.approx(0.6)


def test_supply_sensitivity_sign_and_order():
    assert supply_sensitivity(4.048e9, 4.0e9, 3.952e9, 0.686, 0.7, 0.714) == pytest.approx(-0.6)
    with pytest.raises(MeasureError, match="rise"):
        supply_sensitivity(3.952e9, 4.0e9, 4.048e9, 0.714, 0.7, 0.686)
    with pytest.raises(MeasureError):
        supply_sensitivity(0, 4.0e9, 4.048e9, 0.686, 0.7, 0.714)
