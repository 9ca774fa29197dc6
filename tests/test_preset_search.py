import numpy as np
import pytest

from benches import blocks
from benches.deck import BenchError


def ring_model(band, fine):
    """Stand-in ring: the band adds period, and the fine bank, slightly bowed, scales it."""
    period = 125e-12 * (1 + 0.095 * band) * (1 + 3.2e-4 * fine + 1e-7 * fine * (255 - fine))
    return 1 / period


# SCHEDULE

def test_turning_a_bit_off_is_found_in_either_field():
    assert blocks.turns_off((9, 128), (10, 128))
    assert blocks.turns_off((9, 255), (9, 128))
    assert not blocks.turns_off((8, 0), (9, 128))
    assert not blocks.turns_off((9, 128), (9, 128))


@pytest.mark.parametrize("guess", range(32))
def test_first_run_settles_long_only_on_the_guessed_band(guess):
    settings = blocks.first_settings(guess)
    assert {(guess, code) for code in blocks.SEARCH_FINE} <= set(settings)
    assert {(band, blocks.FINE_MID) for band in (guess - 1, guess + 1) if 0 <= band <= 31} <= set(settings)
    order = blocks.search_order(settings, {guess})
    rows = blocks.search_schedule(order, {guess})
    # the guessed band's codes follow one another with bits turning on only, after the start
    profile = [row for row in rows if row[3] == guess]
    assert [row[4] for row in profile] == list(blocks.SEARCH_FINE)
    assert min(row[1] for row in profile) >= blocks.WARM_UP - 1e-15
    assert rows[-1][2] <= 5.1e-9 + 1e-15


def test_bands_at_the_ends_of_the_range():
    assert min(band for band, _ in blocks.first_settings(0)) == 0
    assert max(band for band, _ in blocks.first_settings(31)) == 31


def test_schedule_settles_by_what_the_setting_is_for():
    order = [(8, 128), (10, 128), (9, 0), (9, 128), (9, 255), (8, 128)]
    rows = blocks.search_schedule(order, {9}, dwell=1.0e-9)
    settles = [begin - start for start, begin, _, _, _ in rows]
    assert settles == pytest.approx([blocks.FIRST_SETTLE, blocks.SETTLE_ON, blocks.SETTLE_OFF,
                                     blocks.SETTLE_ON, blocks.SETTLE_ON, blocks.SETTLE_COARSE])
    for (_, _, end, _, _), (start, _, _, _, _) in zip(rows, rows[1:]):
        assert start == pytest.approx(end)
    assert [row[3:] for row in rows] == order
    # a fine code is not measured during the ring's start
    rows = blocks.search_schedule([(9, 0), (9, 128)], {9}, dwell=1.0e-9)
    assert rows[0][1] == pytest.approx(blocks.WARM_UP)


def test_window_frequencies_use_whole_periods_inside_each_window():
    rows = [(0.0, 0.3e-9, 1.0e-9, 9, 0), (1.0e-9, 1.2e-9, 2.0e-9, 9, 128)]
    first = np.arange(0.05e-9, 1.0e-9, 0.25e-9)
    second = 1.0e-9 + np.arange(0.1e-9, 1.0e-9, 0.2e-9)
    values = blocks.window_frequencies(np.concatenate([first, second]), rows)
    assert values == pytest.approx([4e9, 5e9])


def test_every_window_holds_two_periods_of_a_slow_ring():
    # a window shorter than two periods can hold a single crossing (ss, band 2 fine 255 at 0.45 ns)
    assert blocks.SEARCH_DWELL >= 2 / 3.35e9
    rows = blocks.search_schedule(blocks.search_order(blocks.first_settings(2), {2}), {2})
    assert min(end - begin for _, begin, end, _, _ in rows) >= 2 / 3.35e9


def test_window_with_one_edge_fails():
    with pytest.raises(BenchError, match="does not oscillate"):
        blocks.window_frequencies(np.array([0.5e-9]), [(0.0, 0.3e-9, 1.0e-9, 9, 0)])


# INTERPOLATION

def test_fine_code_in_both_segments():
    measured = {(9, code): ring_model(9, code) for code in blocks.SEARCH_FINE}
    profile = blocks.fine_profile(measured, 9)
    for wanted in (20, 200):
        code, gain = blocks.fine_for_target(profile, ring_model(9, 128), ring_model(9, wanted))
        assert abs(code - wanted) <= 1
        exact = ring_model(9, wanted + 1) - ring_model(9, wanted)
        assert gain == pytest.approx(exact, rel=0.1) and gain < 0


def test_target_outside_the_fine_range_fails():
    measured = {(9, code): ring_model(9, code) for code in blocks.SEARCH_FINE}
    profile = blocks.fine_profile(measured, 9)
    with pytest.raises(BenchError, match="outside the fine range"):
        blocks.fine_for_target(profile, ring_model(9, 128), ring_model(9, 0) * 1.01)


def test_profile_that_is_not_monotonic_fails():
    measured = {(9, 0): 4.1e9, (9, 128): 4.2e9, (9, 255): 3.9e9}
    with pytest.raises(BenchError, match="not monotonic"):
        blocks.fine_profile(measured, 9)


def test_profile_without_fine_128_fails():
    with pytest.raises(BenchError, match="no fine profile"):
        blocks.fine_profile({(9, 0): 4.1e9, (9, 255): 3.9e9}, 9)


def test_nearest_band_and_its_neighbours():
    bands = {band: ring_model(band, 128) for band in (8, 9, 10)}
    target = ring_model(9, 150)
    assert blocks.nearest_band(bands, target) == 9
    assert blocks.missing_bands(bands, target) == []
    # nearest at the edge of what was run: its outer neighbour is still missing
    assert blocks.missing_bands(bands, ring_model(10, 200)) == [11]


def test_next_run_takes_the_fine_codes_of_a_new_nearest_band():
    measured = {(9, code): ring_model(9, code) for code in blocks.SEARCH_FINE}
    measured.update({(band, 128): ring_model(band, 128) for band in (8, 10)})
    settings, _, nearest = blocks.next_settings(measured, ring_model(9, 100))
    assert settings == [] and nearest == 9
    settings, _, nearest = blocks.next_settings(measured, ring_model(10, 140))
    assert nearest == 10
    assert settings == [(10, 0), (10, 255), (11, 128)]


def test_walk_jumps_toward_a_target_far_outside():
    bands = {band: ring_model(band, 128) for band in (8, 9, 10)}
    assert blocks.missing_bands(bands, ring_model(15, 128)) == [11, 14, 15, 16]
    assert blocks.missing_bands(bands, ring_model(3, 128)) == [2, 3, 4, 7]


def test_band_estimate_from_the_table_and_the_supply():
    assert blocks.band_estimate("tt", 25, 0.70, 0.70, 4e9) == 8
    assert blocks.band_estimate("ss", -40, 0.665, 0.665, 4e9) == 4
    assert blocks.band_estimate("tt", 0, 0.70, 0.70, 4e9) in (9, 10)
    # a lower supply slows the ring, so fewer band codes
    assert blocks.band_estimate("ff", 125, 0.665, 0.735, 4e9) < 16
    with pytest.raises(BenchError):
        blocks.band_estimate("sf", 25, 0.7, 0.7, 4e9)


# TOLERANCE

def test_tolerance_is_the_larger_of_1_mhz_and_half_a_step():
    assert blocks.preset_tolerance(-1.25e6) == pytest.approx(1e6)
    assert blocks.preset_tolerance(-2.2e6) == pytest.approx(1.1e6)
    assert blocks.preset_tolerance(2.2e6) == pytest.approx(1.1e6)


# TIMING RUN

def test_frequency_is_read_over_the_last_reference_period():
    slow = np.arange(0.7e-9, 4.7e-9, 1 / 3.99e9)
    fast = slow[-1] + np.arange(1, 20000) / 4.0e9
    ring = np.concatenate([slow, fast[fast < 12.8e-9]])
    tsam = [0.68e-9, 4.68e-9, 8.68e-9]
    assert blocks.last_period_frequency(ring, tsam) == pytest.approx(4.0e9, rel=1e-9)
    assert blocks.last_period_frequency(ring, tsam[:2]) == pytest.approx(3.99e9, rel=1e-9)


def test_last_period_without_its_crossings_fails():
    ring = np.arange(0.7e-9, 4.7e-9, 0.25e-9)
    with pytest.raises(BenchError):
        blocks.last_period_frequency(ring, [0.68e-9, 4.68e-9, 8.68e-9])
    with pytest.raises(BenchError):
        blocks.last_period_frequency(ring, [0.68e-9])
