import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import osc  # noqa: E402
from tools.measure_error import MeasureError  # noqa: E402
from tools.tuning import window_frequency  # noqa: E402


def test_deck_matches_schedule():
    text = osc.DECK.read_text()
    for name, lines in osc.generated_sections().items():
        assert osc.deck_section(text, name) == lines


def test_every_setting_once():
    seen = osc.settings()
    assert len(seen) == 64
    assert sorted(seen) == sorted((band, fine) for band in range(32) for fine in (0, 255))
    for (band, fine), (next_band, next_fine) in zip(seen, seen[1:]):
        assert (band != next_band) + (fine != next_fine) == 1


def test_windows_inside_dwell():
    for (start, end, _, _), (t_from, t_to) in zip(osc.schedule(), osc.windows()):
        assert start < t_from < t_to == end
    assert osc.sweep_stop() > osc.schedule()[-1][1]


def synthetic_wave(vdd=0.7):
    # ring slows by 2 % each setting; code nodes follow the schedule
    step = 1e-12
    t = np.arange(0, osc.sweep_stop(), step)
    frequency = np.zeros(t.size)
    band = np.zeros(t.size, int)
    fine = np.zeros(t.size, int)
    for index, (start, end, code_band, code_fine) in enumerate(osc.schedule()):
        inside = (t >= start) & (t < end)
        frequency[inside] = 5e9 * 0.98 ** index
        band[inside], fine[inside] = code_band, code_fine
    frequency[t >= osc.schedule()[-1][1]] = frequency[t < osc.schedule()[-1][1]][-1]
    phase = 2 * np.pi * np.cumsum(frequency) * step
    wave = {"time": t}
    for k in range(8):
        wave[f"v(ph{k})"] = vdd / 2 + 0.3 * np.sin(phase - np.pi * k / 4)
    for i in range(5):
        wave[f"v(band{i})"] = vdd * ((band >> i) & 1)
    for i in range(8):
        wave[f"v(fine{i})"] = vdd * ((fine >> i) & 1)
    return wave


def test_sweep_frequencies_known_answer():
    wave = synthetic_wave()
    fine_zero, fine_top = osc.sweep_frequencies(wave, 0.7)
    expected = {setting: 5e9 * 0.98 ** index for index, setting in enumerate(osc.settings())}
    assert fine_zero[0] == pytest.approx(expected[(0, 0)], rel=2e-3)
    assert fine_top[31] == pytest.approx(expected[(31, 255)], rel=2e-3)
    assert fine_zero[7] == pytest.approx(expected[(7, 0)], rel=2e-3)


def test_codes_off_schedule_fail():
    wave = synthetic_wave()
    wave["v(band2)"] = np.zeros_like(wave["time"])
    with pytest.raises(MeasureError, match="schedule"):
        osc.sweep_frequencies(wave, 0.7)


def test_unsettled_code_line_fails():
    wave = synthetic_wave()
    t_from = osc.windows()[5][0]
    index = int(wave["time"].searchsorted(t_from))
    wave["v(fine3)"] = wave["v(fine3)"].copy()
    wave["v(fine3)"][index - 5:index + 5] = 0.35
    with pytest.raises(MeasureError, match="still moving"):
        osc.sweep_frequencies(wave, 0.7)


def ideal_edges(period, phase, t_stop):
    """Crossing lists of an ideal ring: eight lists an eighth of a period apart."""
    return [np.arange(phase + k / 8, t_stop / period + 1) * period for k in range(8)]


@pytest.mark.parametrize("slower", [1.0, 1.05])
def test_every_window_holds_two_whole_periods(slower):
    for (t_from, t_to), (_, _, band, fine) in zip(osc.windows(), osc.schedule()):
        true_period = slower * osc.period(band, fine)
        for phase in np.linspace(0, 1, 24, endpoint=False):
            edges = ideal_edges(true_period, phase, t_to + true_period)
            assert window_frequency(edges, t_from, t_to) == pytest.approx(1 / true_period, rel=1e-9)


def test_a_much_slower_ring_is_caught():
    t_from, t_to = osc.windows()[-1]
    _, _, band, fine = osc.schedule()[-1]
    true_period = 1.2 * osc.period(band, fine)
    failures = 0
    for phase in np.linspace(0, 1, 24, endpoint=False):
        try:
            window_frequency(ideal_edges(true_period, phase, t_to + true_period), t_from, t_to)
        except MeasureError:
            failures += 1
    assert failures > 0


def test_supply_steps_meet_the_segments():
    text = " ".join(osc.supply_sources())
    for index, sign in ((1, "-"), (2, "+")):
        step = osc.SUPPLY_START + index * osc.SEGMENT
        assert f"{(step + osc.EDGE) * 1e9:.4f}n {{vdd*(1{sign}supply_step)}}" in text
    assert osc.supply_stop() == pytest.approx(osc.SUPPLY_START + 3 * osc.SEGMENT)
    assert osc.SEGMENT - osc.SEGMENT_SETTLE > 2 / osc.TARGET


def test_divider_check_swaps_the_stand_in():
    body = osc.DECK.read_text()
    stand_in = osc.check_deck(body, 10, 128, whole_divider=False)
    whole = osc.check_deck(body, 10, 128, whole_divider=True)
    assert osc.STAND_IN in stand_in and osc.WHOLE_DIVIDER not in stand_in
    assert osc.WHOLE_DIVIDER in whole and osc.STAND_IN + "\n" not in whole
    for text in (stand_in, whole):
        assert ".param sweep=0 hold_band=10 hold_fine=128" in text
        assert text.count("tran ") == 1
    with pytest.raises(MeasureError, match="stand-in"):
        osc.check_deck(body.replace(osc.STAND_IN, "xdivider ph0 0 divider_input"), 10, 128, False)
