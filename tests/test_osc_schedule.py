import re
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


FF_SPEED = (0.4983, 0.2950)   # run at ff and -40 C: band 0 at 10.7 GHz, band 31 fine 255 at 3.19 GHz
SPEEDS = [FF_SPEED, osc.MODEL_SPEED, (1.05, 1.1)]


@pytest.mark.parametrize("speed", SPEEDS)
def test_windows_inside_dwell(speed):
    for (start, end, _, _), (t_from, t_to) in zip(osc.schedule(speed), osc.windows(speed)):
        assert start < t_from < t_to == pytest.approx(end, abs=1e-18)
    assert osc.sweep_stop(speed) > osc.schedule(speed)[-1][1]


def test_first_setting_does_not_scale():
    slow, fast = osc.schedule(osc.MODEL_SPEED), osc.schedule(FF_SPEED)
    assert slow[0] == fast[0]
    assert osc.windows(osc.MODEL_SPEED)[0] == osc.windows(FF_SPEED)[0]
    assert osc.windows(FF_SPEED)[0][0] == pytest.approx(1.149875e-9)


def test_period_model_at_a_speed():
    assert osc.period(0, 0) == osc.PERIOD_BAND0
    assert osc.period(31, 255) == pytest.approx(0.1875e-9 * (1 + 0.1178 * 31 + 0.203))
    # band 0 follows time_scale alone, the banks' share follows slope_scale
    assert osc.period(0, 0, (0.5, 0.3)) == pytest.approx(0.5 * 0.1875e-9)
    assert osc.period(10, 0, (0.5, 0.3)) == pytest.approx(0.1875e-9 * (0.5 + 0.3 * 1.178))
    assert osc.period(0, 255, (0.5, 0.3)) == pytest.approx(0.1875e-9 * (0.5 + 0.3 * 0.203))


def test_later_settings_follow_the_speed():
    slow, fast = osc.schedule(osc.MODEL_SPEED), osc.schedule(FF_SPEED)
    first_end = slow[0][1]
    settles = sum(osc.at_speed(osc.settle(a, b) + (0.0,), FF_SPEED)
                  for a, b in zip(osc.settings(), osc.settings()[1:]))
    windows = sum(osc.WINDOW_PERIODS * osc.period(band, fine, FF_SPEED) for band, fine in osc.settings()[1:])
    assert fast[-1][1] - first_end == pytest.approx(settles + windows)
    assert slow[-1][1] - first_end > fast[-1][1] - first_end + 20e-9
    for (t_from, t_to), (_, _, band, fine) in zip(osc.windows(FF_SPEED)[1:], fast[1:]):
        assert t_to - t_from == pytest.approx(osc.WINDOW_PERIODS * osc.period(band, fine, FF_SPEED))


def test_settle_follows_the_slowest_line():
    assert osc.settle((15, 0), (16, 0)) == (osc.SETTLE_BAND[4], 0.0)
    assert osc.settle((7, 0), (8, 0)) == (osc.OFF_SETTLE, 0.0)


@pytest.mark.parametrize("before, after", [((7, 0), (8, 0)), ((1, 255), (2, 255)), ((2, 255), (2, 0)),
                                           ((16, 0), (8, 0)), ((3, 0), (1, 0))])
def test_a_bit_turning_off_waits_for_its_plate(before, after):
    fixed, per_time = osc.settle(before, after)
    assert fixed >= osc.OFF_SETTLE and per_time == 0


@pytest.mark.parametrize("before, after", [((0, 0), (1, 0)), ((8, 0), (8, 255)), ((6, 255), (7, 255))])
def test_bits_turning_on_wait_with_the_ring(before, after):
    assert osc.settle(before, after) == (0.0, osc.ON_SETTLE)


def test_a_slow_line_turning_on_is_refused():
    with pytest.raises(MeasureError, match="slower"):
        osc.settle((0, 0), (16, 0))
    with pytest.raises(MeasureError, match="same"):
        osc.settle((3, 0), (3, 0))


def test_settles_at_ss_match_the_old_sweep():
    # at the model's speed every setting after the first waits 0.15 ns, or 0.16 ns for band 4
    waits = [osc.at_speed(osc.settle(a, b) + (0.0,), osc.MODEL_SPEED)
             for a, b in zip(osc.settings(), osc.settings()[1:])]
    assert min(waits) == pytest.approx(0.15e-9) and max(waits) == pytest.approx(0.16e-9)


def test_deck_times_follow_the_terms():
    text = " ".join(osc.code_sources())
    terms = osc.schedule_terms()[5][0]
    fixed = terms[0] - osc.EDGE / 2
    assert (f"{{{fixed * 1e9:.4f}e-9+{terms[1] * 1e9:.4f}e-9*time_scale+"
            f"{terms[2] * 1e9:.4f}e-9*slope_scale}}") in text


LOG = """No. of Data Rows : 480
Total analysis time (seconds) = 6.5
probe_rise          =  6.375e-10
time_scale = 0.4983
slope_scale = 0.295
Total analysis time (seconds) = 180.25
Total analysis time (seconds) = 21.0
"""


def test_speed_and_times_from_the_log():
    assert osc.speed(LOG) == (0.4983, 0.295)
    assert osc.analysis_seconds(LOG) == [6.5, 180.25, 21.0]


@pytest.mark.parametrize("log, message", [
    (LOG.replace("time_scale = 0.4983\n", ""), "one time_scale line.*found 0"),
    (LOG.replace("slope_scale = 0.295\n", ""), "one slope_scale line.*found 0"),
    (LOG + "time_scale = 0.5\n", "found 2"),
    (LOG.replace("0.4983", "0.0000"), "time_scale 0.0 outside"),
    (LOG.replace("0.4983", "1.8"), "outside"),
    (LOG.replace("0.295", "-0.2"), "slope_scale -0.2 outside"),
    (LOG.replace("0.4983", "0.49.83"), "not a number"),
])
def test_bad_speed_fails(log, message):
    with pytest.raises(MeasureError, match=message):
        osc.speed(log)


def test_missing_analysis_time_fails():
    with pytest.raises(MeasureError, match="three"):
        osc.analysis_seconds(LOG.replace("Total analysis time (seconds) = 21.0\n", ""))


def synthetic_wave(vdd=0.7, speed=osc.MODEL_SPEED):
    # ring slows by 2 % each setting; code nodes follow the schedule
    step = 1e-12
    t = np.arange(0, osc.sweep_stop(speed), step)
    frequency = np.zeros(t.size)
    band = np.zeros(t.size, int)
    fine = np.zeros(t.size, int)
    for index, (start, end, code_band, code_fine) in enumerate(osc.schedule(speed)):
        inside = (t >= start) & (t < end)
        frequency[inside] = 5e9 * 0.98 ** index / speed[0]
        band[inside], fine[inside] = code_band, code_fine
    frequency[t >= osc.schedule(speed)[-1][1]] = frequency[t < osc.schedule(speed)[-1][1]][-1]
    phase = 2 * np.pi * np.cumsum(frequency) * step
    wave = {"time": t}
    for k in range(8):
        wave[f"v(ph{k})"] = vdd / 2 + 0.3 * np.sin(phase - np.pi * k / 4)
    for i in range(5):
        wave[f"v(band{i})"] = vdd * ((band >> i) & 1)
    for i in range(8):
        wave[f"v(fine{i})"] = vdd * ((fine >> i) & 1)
    return wave


@pytest.mark.parametrize("speed", [(0.5, 0.5), osc.MODEL_SPEED])
def test_sweep_frequencies_known_answer(speed):
    wave = synthetic_wave(speed=speed)
    fine_zero, fine_top = osc.sweep_frequencies(wave, 0.7, speed)
    expected = {setting: 5e9 * 0.98 ** index / speed[0] for index, setting in enumerate(osc.settings())}
    assert fine_zero[0] == pytest.approx(expected[(0, 0)], rel=2e-3)
    assert fine_top[31] == pytest.approx(expected[(31, 255)], rel=2e-3)
    assert fine_zero[7] == pytest.approx(expected[(7, 0)], rel=2e-3)
    assert fine_top[6] == pytest.approx(expected[(6, 255)], rel=2e-3)


def test_wrong_speed_fails():
    wave = synthetic_wave(speed=FF_SPEED)
    with pytest.raises(MeasureError):
        osc.sweep_frequencies(wave, 0.7, osc.MODEL_SPEED)


def test_codes_off_schedule_fail():
    wave = synthetic_wave()
    wave["v(band2)"] = np.zeros_like(wave["time"])
    with pytest.raises(MeasureError, match="schedule"):
        osc.sweep_frequencies(wave, 0.7, osc.MODEL_SPEED)


def test_unsettled_code_line_fails():
    wave = synthetic_wave()
    t_from = osc.windows()[5][0]
    index = int(wave["time"].searchsorted(t_from))
    wave["v(fine3)"] = wave["v(fine3)"].copy()
    wave["v(fine3)"][index - 5:index + 5] = 0.35
    with pytest.raises(MeasureError, match="still moving"):
        osc.sweep_frequencies(wave, 0.7, osc.MODEL_SPEED)


def ideal_edges(period, phase, t_stop):
    """Crossing lists of an ideal ring: eight lists an eighth of a period apart."""
    return [np.arange(phase + k / 8, t_stop / period + 1) * period for k in range(8)]


@pytest.mark.parametrize("speed", SPEEDS)
@pytest.mark.parametrize("slower", [1.0, 1.035])
def test_every_window_holds_two_whole_periods(slower, speed):
    for index, ((t_from, t_to), (_, _, band, fine)) in enumerate(zip(osc.windows(speed), osc.schedule(speed))):
        true_period = slower * osc.period(band, fine, speed if index else osc.MODEL_SPEED)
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
        assert ".param probe=0\n" in text and ".param probe=1" not in text
        assert text.count("tran ") == 1
    with pytest.raises(MeasureError, match="stand-in"):
        osc.check_deck(body.replace(osc.STAND_IN, "xdivider ph0 0 divider_input"), 10, 128, False)
    with pytest.raises(MeasureError, match="probe"):
        osc.check_deck(body.replace(".param probe=1\n", ""), 10, 128, False)


@pytest.mark.parametrize("speed", SPEEDS + [(1.0001, 1.0005)])
def test_the_deck_stop_passes_the_end_check(speed):
    # the deck sums its stop from terms rounded to 0.1 ps
    line = osc.generated_sections()["SWEEP STOP"][0]
    terms = [float(value.rstrip("n")) * 1e-9 for value in re.findall(r"=([0-9.]+n)", line)]
    deck_stop = osc.at_speed(terms, speed)
    osc.finished({"time": np.array([0.0, deck_stop])}, osc.sweep_stop(speed), "sweep")


def test_a_short_run_fails_the_end_check():
    stop = osc.sweep_stop(FF_SPEED)
    with pytest.raises(MeasureError, match="sweep stopped"):
        osc.finished({"time": np.array([0.0, stop - 5e-12])}, stop, "sweep")
