import math
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

import model.loop_model as loop_model
from model.loop_model import ModelError, Params, kick_at, lock_error, settling_run, step_run, worst_spur_dbc

CASES = Path(__file__).resolve().parent / "cases"
BETA = 0.13
OFFSET_HZ = 1e6
WORD_HZ = 16 * 250e6
DRIFT = OFFSET_HZ / WORD_HZ * 4e-9          # 1 ps a reference period, ring early
START = 25e-12


PERIOD = 250e-12


def sawtooth(offsets, slope=BETA, zero=0.0):
    """Kick falling by slope through zero and repeating every half period, as the pair's two
    crossings give."""
    wrapped = np.mod(np.asarray(offsets) - zero + PERIOD / 4, PERIOD / 2) - PERIOD / 4
    return list(-slope * wrapped)


def linear_params(**changes):
    # Points out to 75 ps reach past a quarter period, and the folded curve stays exactly
    # linear from -50 to +60 ps.
    offsets = [x * 1e-12 for x in (-75, -60, -45, -30, -15, 0, 15, 30, 45, 60, 75)]
    values = dict(f_free_hz=WORD_HZ + OFFSET_HZ, fine0=128, fine_gain_hz=-1.25e6,
                  kick_offsets_s=offsets, kick_s=sawtooth(offsets), tsam_delay_s=60e-12,
                  band=10, strength=8, vdd=0.7)
    values.update(changes)
    return Params(**values)


def measured_like(zero=-19e-12):
    """A smooth kick with its zero at zero, peaks of 2 ps and unstable zeros a quarter period off,
    on points spaced as a bench measures them."""
    offsets = [zero + x * 1e-12 for x in (-80, -66, -50, -38, -26, -16, -9, -3, 3, 9, 16, 26, 38, 50, 60, 80)]
    kicks = [-2e-12 * math.sin(2 * math.pi * (x - zero) / (PERIOD / 2)) for x in offsets]
    return offsets, kicks


# KICK CURVE

def test_kick_is_linear_inside_the_table():
    params = linear_params()
    errors = np.linspace(-45e-12, 45e-12, 7)
    assert kick_at(params, errors) == pytest.approx(-BETA * errors, abs=1e-18)


@pytest.mark.parametrize("zero", [-19e-12, 12e-12])
def test_kick_reverses_past_a_quarter_period_and_repeats_every_half(zero):
    offsets, kicks = measured_like(zero)
    params = linear_params(kick_offsets_s=offsets, kick_s=kicks)
    quarter = PERIOD / 4

    # restoring inside the quarter period, reversed past it, on both sides
    assert kick_at(params, zero - 30e-12) > 1e-12 and kick_at(params, zero + 30e-12) < -1e-12
    assert kick_at(params, zero - quarter - 10e-12) < -0.2e-12
    assert kick_at(params, zero + quarter + 10e-12) > 0.2e-12
    assert kick_at(params, [zero - quarter, zero + quarter]) == pytest.approx([0, 0], abs=0.1e-12)

    # the second stable zero half a period away, and the repeat
    errors = np.linspace(-125e-12, 125e-12, 101)
    assert kick_at(params, errors + PERIOD / 2) == pytest.approx(kick_at(params, errors), abs=1e-18)
    assert kick_at(params, errors - PERIOD / 2) == pytest.approx(kick_at(params, errors), abs=1e-18)
    assert kick_at(params, zero + PERIOD / 2 - 10e-12) > 0 > kick_at(params, zero + PERIOD / 2 + 10e-12)
    expected = -2e-12 * np.sin(2 * np.pi * (errors - zero) / (PERIOD / 2))
    assert kick_at(params, errors) == pytest.approx(expected, abs=0.1e-12)


@pytest.mark.parametrize("cut", ["early", "late"])
def test_table_short_of_a_quarter_period_on_one_side_fails(cut):
    offsets, kicks = measured_like()
    zero = -19e-12
    keep = [(x > zero - 60e-12) if cut == "early" else (x < zero + 60e-12) for x in offsets]
    with pytest.raises(ModelError, match="quarter period"):
        linear_params(kick_offsets_s=[x for x, k in zip(offsets, keep) if k],
                      kick_s=[y for y, k in zip(kicks, keep) if k])


def test_restoring_only_table_fails():
    offsets = [x * 1e-12 for x in (-60, -45, -30, -15, 0, 15, 30, 45, 60)]
    with pytest.raises(ModelError, match="quarter period"):
        linear_params(kick_offsets_s=offsets, kick_s=[-BETA * x for x in offsets])


def test_folded_points_that_meet_are_averaged():
    # -75 ps and +50 ps are the same point of the half period
    offsets = [x * 1e-12 for x in (-75, -60, -45, -30, -15, 0, 15, 30, 50.4, 60, 75)]
    kicks = sawtooth(offsets)
    kicks[8] += 0.2e-12
    xs, ys = loop_model.kick_table(linear_params(kick_offsets_s=offsets, kick_s=kicks))
    assert xs.size == 10 and np.all(np.diff(xs) > 0) and xs[-1] - xs[0] < PERIOD / 2
    assert xs[0] == pytest.approx(50.2e-12 - PERIOD / 2, abs=1e-18)
    assert ys[0] == pytest.approx(-BETA * 50.2e-12 + 0.1e-12, abs=0.01e-12)


@pytest.mark.parametrize("word", [14.0, 18.0])
def test_kick_moves_with_the_ring_period_to_another_word(word):
    # measured at word 16; at word 14 the period is 16/14 as long, at 18 16/18, and the curve of
    # phase stays put: the zero, the peaks and the half-period repeat all scale by 16 / word
    offsets, kicks = measured_like()
    measured = linear_params(kick_offsets_s=offsets, kick_s=kicks, f_free_hz=WORD_HZ)
    moved = replace(measured, n_word=word, f_free_hz=word * 250e6)
    assert moved.kick_word == 16.0
    scale = 16.0 / word
    errors = np.linspace(-100e-12, 100e-12, 41)
    # within 0.02 ps: points that fold within KICK_MERGE of each other merge alike only at one word
    assert kick_at(moved, errors * scale) == pytest.approx(scale * kick_at(measured, errors), abs=0.02e-12)
    half = 0.5 / (word * 250e6)
    assert kick_at(moved, errors + half) == pytest.approx(kick_at(moved, errors), abs=1e-18)
    assert lock_error(moved) == pytest.approx(scale * lock_error(measured), abs=0.05e-12)


def test_word_16_point_past_word_18s_half_period_is_moved_inside_it():
    # a point measured 115.7 ps early at word 16 lies past word 18's half period (111.1 ps)
    # unless it moves with the period (run CI17 stopped on it)
    offsets, kicks = measured_like()
    offsets = [-115.7e-12] + offsets
    kicks = [-2e-12 * math.sin(2 * math.pi * (-115.7e-12 + 19e-12) / (PERIOD / 2))] + kicks
    measured = linear_params(kick_offsets_s=offsets, kick_s=kicks, f_free_hz=WORD_HZ)
    moved = replace(measured, n_word=18.0, f_free_hz=18 * 250e6)
    assert lock_error(moved) == pytest.approx(16 / 18 * lock_error(measured), abs=0.05e-12)
    with pytest.raises(ModelError, match="half a ring period"):
        replace(measured, n_word=18.0, f_free_hz=18 * 250e6, kick_word=18.0)


def test_kick_word_outside_the_word_range_fails():
    with pytest.raises(ModelError, match="kick_word"):
        linear_params(kick_word=12.0)


def test_too_many_folded_points_fail():
    offsets = list(np.linspace(-75e-12, 75e-12, 40))
    with pytest.raises(ModelError, match="points"):
        linear_params(kick_offsets_s=offsets, kick_s=sawtooth(offsets))


def test_lock_error_balances_the_drift():
    assert lock_error(linear_params()) == pytest.approx(DRIFT / BETA, rel=1e-6)
    assert lock_error(linear_params(f_free_hz=WORD_HZ - OFFSET_HZ)) == pytest.approx(-DRIFT / BETA, rel=1e-6)


# RUNS

def test_settling_decays_with_beta_to_the_drift(tmp_path):
    result = settling_run(tmp_path / "settle", linear_params(), START, periods=40, track=False)
    error = result["error"]
    assert error.size == 40 and result["tsam"].size == 40
    assert np.all(np.diff(result["tsam"]) == pytest.approx(4e-9, rel=1e-9))
    assert error[0] == pytest.approx(START, abs=0.02e-12)

    # e[n+1] = (1 - beta) e[n] + drift, so the distance to drift/beta shrinks by 1 - beta
    settled = DRIFT / BETA
    ratios = (error[1:11] - settled) / (error[:10] - settled)
    assert ratios == pytest.approx(np.full(10, 1 - BETA), abs=0.002)
    expected = settled + (START - settled) * (1 - BETA) ** np.arange(40)
    assert error == pytest.approx(expected, abs=0.03e-12)
    assert np.all(result["fine"] == 128)
    assert np.all(result["pointer"] == 0)
    assert result["cpu_s"] > 0


def test_ring_late_settles_late(tmp_path):
    params = linear_params(f_free_hz=WORD_HZ - OFFSET_HZ)
    error = settling_run(tmp_path / "late", params, -START, periods=40, track=False)["error"]
    assert error[0] == pytest.approx(-START, abs=0.02e-12)
    expected = -DRIFT / BETA + (-START + DRIFT / BETA) * (1 - BETA) ** np.arange(40)
    assert error == pytest.approx(expected, abs=0.03e-12)


def test_step_moves_the_error_by_the_step_and_decays(tmp_path):
    step = 25e-12
    error = step_run(tmp_path / "step", linear_params(), step, periods=12, step_after=2)["error"]
    settled = DRIFT / BETA
    assert error[:2] == pytest.approx([settled, settled], abs=0.02e-12)
    assert error[2] == pytest.approx(settled + step, abs=0.02e-12)
    assert error[3:] - settled == pytest.approx(step * (1 - BETA) ** np.arange(1, 10), abs=0.03e-12)


def test_curved_kick_follows_the_interpolated_map(tmp_path):
    # a smooth curve, so the model's own interpolation between the points is exercised
    offsets, kicks = measured_like()
    params = linear_params(kick_offsets_s=offsets, kick_s=kicks)
    error = settling_run(tmp_path / "curved", params, 28e-12, periods=15, track=False)["error"]
    expected = [28e-12]
    for _ in range(14):
        expected.append(expected[-1] + float(kick_at(params, expected[-1])) + DRIFT)
    assert error == pytest.approx(np.array(expected), abs=0.03e-12)


def test_start_past_the_unstable_zero_settles_on_the_other_crossing(tmp_path):
    # ring slow, so the other crossing holds it about 10 ps short of half a period from the zero
    offsets, kicks = measured_like()
    params = linear_params(kick_offsets_s=offsets, kick_s=kicks, f_free_hz=WORD_HZ - OFFSET_HZ)
    error = settling_run(tmp_path / "other", params, 60e-12, periods=40, track=False)["error"]
    expected = [60e-12]
    for _ in range(39):
        expected.append(expected[-1] + float(kick_at(params, expected[-1])) - DRIFT)
    assert error == pytest.approx(np.array(expected), abs=0.05e-12)
    assert np.all(np.diff(error) > 0) and 85e-12 < error[-1] < 96.5e-12


@pytest.mark.parametrize("flip", [-10e-12, 8e-12])
def test_tracker_holds_the_phase_where_the_snapshot_flips(tmp_path, flip):
    # kick zero and snapshot flip at the same error, ring on the word
    offsets = [x * 1e-12 for x in (-75, -60, -45, -30, -15, 0, 15, 30, 45, 60, 75)]
    params = linear_params(f_free_hz=WORD_HZ, kick_offsets_s=offsets,
                           kick_s=sawtooth(offsets, zero=flip), sample_offset_s=flip)
    error = settling_run(tmp_path / "flip", params, 0.0, periods=60, track=True)["error"]
    assert np.mean(error[-20:]) == pytest.approx(flip, abs=2e-12)


def test_sample_offset_of_a_quarter_period_fails():
    with pytest.raises(ModelError):
        linear_params(sample_offset_s=70e-12)


# SUPPLY

def test_supply_offset_moves_the_ring_as_a_frequency_offset(tmp_path):
    # 0.1 mV at 1.3 %/% moves 4 GHz by 0.743 MHz, which must settle as that offset does
    sens, supply = 1.3, 0.1e-3
    shift = WORD_HZ * sens * supply / 0.7
    supplied = settling_run(tmp_path / "supplied", linear_params(f_free_hz=WORD_HZ, supply_sens=sens), START,
                            periods=30, track=False, supply_v=supply)["error"]
    offset = settling_run(tmp_path / "offset", linear_params(f_free_hz=WORD_HZ + shift), START,
                          periods=30, track=False)["error"]
    assert supplied == pytest.approx(offset, abs=0.02e-12)
    assert supplied[-1] == pytest.approx(shift / WORD_HZ * 4e-9 / BETA, rel=0.05)


def test_supply_without_sensitivity_does_nothing(tmp_path):
    params = linear_params()
    moved = settling_run(tmp_path / "moved", params, START, periods=10, track=False, supply_v=5e-3)["error"]
    still = settling_run(tmp_path / "still", params, START, periods=10, track=False)["error"]
    assert moved == pytest.approx(still, abs=1e-15)


def test_supply_source_steps_and_holds():
    text = loop_model.supply_source(0.7, [(1e-6, 7e-3), (2e-6, 0.0)], 3e-6)
    values = [float(x) for x in text[text.index("PWL(") + 4:text.rindex(")")].split()]
    times, levels = values[0::2], values[1::2]
    assert times == pytest.approx([0, 1e-6, 1.0001e-6, 2e-6, 2.0001e-6, 3e-6], rel=1e-9)
    assert levels == pytest.approx([0.7, 0.7, 0.707, 0.707, 0.7, 0.7])


@pytest.mark.parametrize("steps", [
    [(1e-6, 0.1)],
    [(2e-6, 1e-3), (1e-6, 0.0)],
    [(3e-6, 1e-3)],
    [(1e-6, math.nan)],
])
def test_garbled_supply_steps_fail(steps):
    with pytest.raises(ModelError):
        loop_model.supply_source(0.7, steps, 3e-6)


# PARAMETERS

def test_missing_parameter_fails():
    values = dict(f_free_hz=WORD_HZ, fine0=128, fine_gain_hz=-1.25e6, kick_offsets_s=[-1e-11, 1e-11],
                  kick_s=[1e-12, -1e-12], tsam_delay_s=60e-12, band=10, strength=8)
    with pytest.raises(TypeError):
        Params(**values)


@pytest.mark.parametrize("changes", [
    {"fine_gain_hz": 1.25e6},
    {"fine_gain_hz": math.nan},
    {"f_free_hz": "4e9"},
    {"fine0": 300},
    {"band": 10.5},
    {"vdd": None},
    {"tsam_delay_s": -5e-12},
    {"n_word": 16.1},
    {"kick_s": [0.0] * 8},
    {"kick_s": ["a"] * 11},
    {"kick_offsets_s": [x * 1e-12 for x in (-75, -60, -45, -30, 0, -15, 15, 30, 45, 60, 75)]},
    {"kick_offsets_s": [x * 1e-12 for x in (-130, -60, -45, -30, -15, 0, 15, 30, 45, 60, 75)]},
    {"kick_s": [1e-12] * 11},
    {"supply_sens": -0.5},
    {"supply_sens": 128.0},
    {"supply_sens": math.nan},
    {"supply_sens": "1.3"},
])
def test_garbled_parameter_fails(changes):
    with pytest.raises(ModelError):
        linear_params(**changes)


def test_parameter_garbled_after_construction_fails_before_a_run(tmp_path):
    params = linear_params()
    params.f_free_hz = math.inf
    with pytest.raises(ModelError):
        settling_run(tmp_path / "garbled", params, START, periods=3)
    with pytest.raises(ModelError):
        settling_run(tmp_path / "garbled", replace(linear_params(), kick_s=[]), START, periods=3)


# FAILED RUNS

def test_garbled_model_source_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(loop_model, "VERILOG_A", CASES / "model_garbled.va")
    with pytest.raises(ModelError, match="openvaf"):
        settling_run(tmp_path / "source", linear_params(), START, periods=3)


def test_missing_logic_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(loop_model, "LOGIC_WRAPPER", CASES / "model_no_such_wrapper.sv")
    with pytest.raises(ModelError, match="iverilog"):
        settling_run(tmp_path / "logic", linear_params(), START, periods=3)


def test_unfinished_analysis_fails(tmp_path, monkeypatch):
    control = loop_model.control
    monkeypatch.setattr(loop_model, "control",
                        lambda name, vectors, t_stop, **options: control(name, vectors, t_stop / 2, **options))
    with pytest.raises(loop_model.BenchError, match="stopped"):
        settling_run(tmp_path / "short", linear_params(), START, periods=3)


def test_missing_vector_fails(tmp_path, monkeypatch):
    control = loop_model.control
    monkeypatch.setattr(loop_model, "control",
                        lambda name, vectors, t_stop, **options: control(
                            name, [v for v in vectors if v != "v(inj_error)"], t_stop, **options))
    with pytest.raises(ModelError, match="inj_error"):
        settling_run(tmp_path / "vector", linear_params(), START, periods=3)


# SPURS

def tones(*pairs, periods=64, slope=0.0):
    time = np.arange(periods * 160 + 1) * 25e-12
    lead = slope * time
    for frequency, amplitude in pairs:
        lead = lead + amplitude * np.sin(2 * np.pi * frequency * time + 0.3)
    return time, lead


def test_spur_of_a_known_tone():
    # 1 ps at 4 GHz is 0.02513 rad of peak phase, -38.02 dBc
    time, lead = tones((31.25e6, 1e-12))
    level, offset = worst_spur_dbc(time, lead, 4e9, 0.0, 64)
    assert level == pytest.approx(20 * np.log10(np.pi * 4e9 * 1e-12), abs=0.01)
    assert level == pytest.approx(-38.02, abs=0.01)
    assert offset == pytest.approx(31.25e6)
    doubled, _ = worst_spur_dbc(time, 2 * lead, 4e9, 0.0, 64)
    assert doubled - level == pytest.approx(6.02, abs=0.01)


@pytest.mark.parametrize("first, second, worst", [(1e-12, 0.5e-12, 3.90625e6), (0.5e-12, 1e-12, 31.25e6)])
def test_spur_takes_the_larger_tone_in_either_order(first, second, worst):
    time, lead = tones((3.90625e6, first), (31.25e6, second))
    level, offset = worst_spur_dbc(time, lead, 4e9, 0.0, 64)
    assert offset == pytest.approx(worst)
    assert level == pytest.approx(-38.02, abs=0.01)


def test_spur_leaves_out_the_drift_and_the_reference():
    time, lead = tones((250e6, 4e-12), (31.25e6, 0.01e-12), slope=1e-4)
    level, offset = worst_spur_dbc(time, lead, 4e9, 0.0, 64)
    assert offset == pytest.approx(31.25e6)
    assert level == pytest.approx(-78.02, abs=0.05)


def test_spur_fails_on_a_short_or_garbled_record():
    time, lead = tones((31.25e6, 1e-12))
    with pytest.raises(ModelError):
        worst_spur_dbc(time, lead, 4e9, 0.0, 128)
    lead[100] = math.nan
    with pytest.raises(ModelError):
        worst_spur_dbc(time, lead, 4e9, 0.0, 64)
    with pytest.raises(ModelError):
        worst_spur_dbc(time[:10], lead, 4e9, 0.0, 64)


def test_cold_start_needs_the_band_tuning(tmp_path):
    with pytest.raises(ModelError, match="band"):
        loop_model.cold_start_run(tmp_path / "cold", linear_params(), 16.0, 1e-6)


class DeckWritten(Exception):
    pass


def written_tolerance(tmp_path, monkeypatch, runner):
    def stop(deck_path, *args):
        raise DeckWritten(deck_path.read_text())
    monkeypatch.setattr(loop_model.deck, "ngspice", stop)
    params = linear_params(band_period_s=10e-15)
    with pytest.raises(DeckWritten) as written:
        runner(tmp_path, params)
    options = [line for line in str(written.value).splitlines() if line.startswith(".option")]
    assert len(options) == 1
    return options[0].split("reltol=")[1].split()[0]


@pytest.mark.parametrize("runner, reltol", [
    (lambda path, params: loop_model.cold_start_run(path / "cold", params, 16.0, 1e-6), 1e-4),
    (lambda path, params: loop_model.self_test_run(path / "test", params, 16.0, 1e-6), 1e-4),
    (lambda path, params: loop_model.supply_step_run(path / "supply", params, 16.0, [(0.5e-6, 1e-3)], 1e-6),
     1e-6),
    (lambda path, params: settling_run(path / "settle", params, START, periods=3), 1e-6),
])
def test_each_run_takes_its_own_tolerance(tmp_path, monkeypatch, runner, reltol):
    assert float(written_tolerance(tmp_path, monkeypatch, runner)) == reltol


# FLL BANDWIDTH

@pytest.mark.parametrize("start", [150.0, 106.0])
def test_bandwidth_of_a_rounded_exponential(start):
    # a first-order loop updated every 132 ns that keeps 0.7 of its error: 0.43 MHz
    target = 128.0
    times = 132e-9 * np.arange(12)
    codes = np.rint(target + (start - target) * 0.7 ** np.arange(12))
    expected = -math.log(0.7) / 132e-9 / (2 * math.pi) / 1e6
    assert loop_model.settling_bandwidth_mhz(times, codes) == pytest.approx(expected, rel=0.15)
    assert expected == pytest.approx(0.430, abs=0.001)


def test_bandwidth_fails_on_too_few_or_garbled_codes():
    times = 132e-9 * np.arange(6)
    with pytest.raises(ModelError):
        loop_model.settling_bandwidth_mhz(times, [130, 129, 129, 128, 128, 128])
    with pytest.raises(ModelError):
        loop_model.settling_bandwidth_mhz(times, [150, 110, 140, 120, 135, 128])
    with pytest.raises(ModelError):
        loop_model.settling_bandwidth_mhz(times, [150, 140, math.nan, 131, 129, 128])
