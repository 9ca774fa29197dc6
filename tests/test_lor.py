import numpy as np
import pytest

from tools.lor import code_changes, flag_periods, pulses_between
from tools.measure_error import MeasureError

T_REF = 4e-9
VDD = 0.7
T = np.arange(0, 48e-9, 1e-12)


# FLAG

def test_flag_known_answer():
    edges = [0.5e-9, 4.5e-9, 8.5e-9, 12.5e-9, 14.5e-9]
    assert flag_periods(edges, [14.5e-9 + 3.25 * T_REF], T_REF) == pytest.approx(3.25)


def test_flag_counts_from_last_edge_not_first():
    edges = [2e-9, 4e-9]
    assert flag_periods(edges, [12e-9], T_REF) == pytest.approx(2.0)
    assert flag_periods(edges, [12e-9], 2 * T_REF) == pytest.approx(1.0)


def test_flag_while_running_fails():
    with pytest.raises(MeasureError, match="still running"):
        flag_periods([2e-9, 6e-9], [4e-9, 9e-9], T_REF)


def test_missing_flag_fails():
    with pytest.raises(MeasureError, match="never rose"):
        flag_periods([2e-9, 6e-9], [], T_REF)
    with pytest.raises(MeasureError):
        flag_periods([6e-9, 2e-9], [9e-9], T_REF)


# GATE PULSES

def gate_pulses(starts, height=0.5):
    """Triangles 200 ps wide from each start."""
    wave = np.zeros(T.size)
    for start in starts:
        wave += height * np.clip(1 - np.abs(T - start - 100e-12) / 100e-12, 0, None)
    return wave


RISE = 100e-12 * 0.2 * VDD / 0.5        # 0.2 vdd crossing after each start


def test_pulses_known_answer():
    gates = [gate_pulses([1e-9, 5e-9, 21e-9]), gate_pulses([9e-9]), gate_pulses([])]
    assert pulses_between(T, gates, 7e-9, 47e-9, VDD) == 2
    assert pulses_between(T, gates, 0.0, 7e-9, VDD) == 2
    assert pulses_between(T, gates, 3e-9, 10e-9, VDD) == 2


def test_pulse_just_inside_and_outside_the_window():
    gates = [gate_pulses([10e-9, 30e-9])]
    first = 10e-9 + RISE
    last = 30e-9 + RISE
    # start is exclusive, end inclusive
    assert pulses_between(T, gates, first - 2e-12, last + 2e-12, VDD) == 2
    assert pulses_between(T, gates, first + 2e-12, last + 2e-12, VDD) == 1
    assert pulses_between(T, gates, first - 2e-12, last - 2e-12, VDD) == 1
    assert pulses_between(T, gates, first + 2e-12, last - 2e-12, VDD) == 0


def test_weak_pulse_below_threshold_is_not_a_pulse():
    gates = [gate_pulses([1e-9], height=0.1), gate_pulses([9e-9], height=0.2)]
    assert pulses_between(T, gates, 5e-9, 40e-9, VDD) == 1
    assert pulses_between(T, gates, 0.0, 5e-9, VDD) == 0


def test_pulses_missing_or_garbled_input_fails():
    with pytest.raises(MeasureError, match="no gate"):
        pulses_between(T, [], 5e-9, 10e-9, VDD)
    with pytest.raises(MeasureError, match="samples"):
        pulses_between(T, [gate_pulses([1e-9])[:-5]], 5e-9, 10e-9, VDD)
    garbled = gate_pulses([1e-9])
    garbled[300] = np.nan
    with pytest.raises(MeasureError, match="not finite"):
        pulses_between(T, [garbled], 5e-9, 10e-9, VDD)
    with pytest.raises(MeasureError, match="empty"):
        pulses_between(T, [gate_pulses([1e-9])], 10e-9, 5e-9, VDD)
    with pytest.raises(MeasureError, match="outside the record"):
        pulses_between(T, [gate_pulses([1e-9])], 5e-9, 60e-9, VDD)
    with pytest.raises(MeasureError, match="increasing"):
        pulses_between(T[::-1], [gate_pulses([1e-9])], 5e-9, 10e-9, VDD)


# CODE CHANGES

def bit(changes, skew=0.0):
    wave = np.zeros(T.size)
    level = 0.0
    last = 0.0
    for time in changes:
        wave[(T >= last) & (T < time + skew)] = level
        level = VDD - level
        last = time + skew
    wave[T >= last] = level
    return wave


def fine_code(values, times, skew=20e-12):
    """Eight bit waveforms of a code that takes values[k] from times[k]; bit i lags by i skew."""
    bits = []
    for i in range(8):
        edges = []
        level = values[0] >> i & 1
        for value, time in zip(values[1:], times[1:]):
            if (value >> i & 1) != level:
                edges.append(time)
                level = value >> i & 1
        wave = bit(edges, skew=i * skew)
        if values[0] >> i & 1:
            wave = VDD - wave
        bits.append(wave)
    return bits


def test_carry_through_every_bit_is_one_change():
    fine = fine_code([127, 128, 127, 128], [0.0, 6e-9, 10e-9, 20e-9])
    assert code_changes(T, [fine], 1e-9, 47e-9, VDD) == 3
    assert code_changes(T, [fine], 8e-9, 47e-9, VDD) == 2
    assert code_changes(T, [fine], 12e-9, 47e-9, VDD) == 1


def test_codes_add_and_both_directions_count():
    band = [bit([2e-9, 30e-9]), bit([])]
    strength = [bit([25e-9])]
    assert code_changes(T, [band, strength], 10e-9, 47e-9, VDD) == 2
    assert code_changes(T, [band, strength], 0.0, 10e-9, VDD) == 1


def test_change_just_inside_and_outside_the_window():
    band = [bit([10e-9, 30e-9])]
    assert code_changes(T, [band], 10e-9 - 2e-12, 30e-9 + 2e-12, VDD) == 2
    assert code_changes(T, [band], 10e-9 + 2e-12, 30e-9 + 2e-12, VDD) == 1
    assert code_changes(T, [band], 10e-9 - 2e-12, 30e-9 - 2e-12, VDD) == 1
    assert code_changes(T, [band], 10e-9 + 2e-12, 30e-9 - 2e-12, VDD) == 0


def test_codes_missing_or_garbled_input_fails():
    with pytest.raises(MeasureError, match="no codes"):
        code_changes(T, [], 10e-9, 20e-9, VDD)
    with pytest.raises(MeasureError, match="no code bit"):
        code_changes(T, [[]], 10e-9, 20e-9, VDD)
    with pytest.raises(MeasureError, match="samples"):
        code_changes(T, [[bit([5e-9])[:100]]], 10e-9, 20e-9, VDD)
    with pytest.raises(MeasureError, match="outside the record"):
        code_changes(T, [[bit([5e-9])]], -1e-9, 20e-9, VDD)


# BENCH SCHEDULE

def preset(ring, f_ring=4e9, tsam_delay=150e-12):
    from benches import blocks
    return blocks.Preset(band=9, fine=180, strength=3, gain=-1.2e6, f_ring=f_ring, tolerance=1e6,
                         ring=np.asarray(ring), edge=0.5e-9, tsam_delay=tsam_delay, refb_delay=60e-12,
                         refb_edge=25e-12)


def test_schedule_places_tsam_on_a_crossing():
    from benches import lor
    plan = lor.schedule(preset(0.21e-9 + 250e-12 * np.arange(20)))
    first = plan["injections"][0]
    # the first crossing at or after 0.85 ns is 0.96 ns, so the edge leads it by the tsam delay
    assert first == pytest.approx(0.96e-9 - 150e-12, rel=1e-9, abs=0)
    assert np.diff(plan["injections"]) == pytest.approx(np.full(3, T_REF), rel=1e-9, abs=0)
    last = plan["injections"][-1]
    assert plan["stray"] - last == pytest.approx(3.5 * T_REF, rel=1e-9, abs=0)
    assert plan["returns"][0] - last == pytest.approx(4.25 * T_REF, rel=1e-9, abs=0)
    assert plan["stop"] > plan["returns"][-1]


def test_schedule_carries_the_ring_on_past_its_record():
    from benches import lor
    plan = lor.schedule(preset(0.21e-9 + 250e-12 * np.arange(2)))
    assert plan["injections"][0] == pytest.approx(0.96e-9 - 150e-12, rel=1e-6, abs=0)


def test_reference_edges_cross_where_scheduled():
    from benches import lor
    from tools.edges import crossings
    plan = lor.schedule(preset(0.21e-9 + 250e-12 * np.arange(20)))
    text = lor.reference(VDD, plan)
    words = text.split("PWL(")[1].split(")")[0].split()
    times, levels = np.array(words[0::2], dtype=float), np.array(words[1::2], dtype=float)
    rises = crossings(times, levels, VDD / 2, "rise")
    expected = [plan["arm"]] + plan["injections"] + [plan["stray"]] + plan["returns"]
    assert rises * 1e9 == pytest.approx(np.array(expected) * 1e9, abs=1e-6)

