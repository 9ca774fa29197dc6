import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import osc  # noqa: E402
from tools.measure_error import MeasureError  # noqa: E402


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
