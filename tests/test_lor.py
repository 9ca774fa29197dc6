import numpy as np
import pytest

from tools.lor import code_changes, flag_periods, pulses_after
from tools.measure_error import MeasureError

T_REF = 4e-9
VDD = 0.7
T = np.arange(0, 48e-9, 1e-12)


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


def gate_pulses(times, height=0.5):
    wave = np.zeros(T.size)
    for start in times:
        wave += height * np.clip(1 - np.abs(T - start - 100e-12) / 100e-12, 0, None)
    return wave


def test_pulses_counted_on_either_side_of_the_flag():
    gates = [gate_pulses([1e-9, 5e-9]), gate_pulses([9e-9]), gate_pulses([])]
    assert pulses_after(T, gates, 7e-9, VDD) == (1, 2)
    assert pulses_after(T, gates, 3e-9, VDD) == (2, 1)


def test_weak_pulse_below_threshold_is_not_a_pulse():
    gates = [gate_pulses([1e-9], height=0.1), gate_pulses([9e-9], height=0.2)]
    assert pulses_after(T, gates, 5e-9, VDD) == (1, 0)


def test_no_gates_fails():
    with pytest.raises(MeasureError):
        pulses_after(T, [], 5e-9, VDD)


def bit(changes):
    wave = np.zeros(T.size)
    level = 0.0
    last = 0.0
    for time in changes:
        wave[(T >= last) & (T < time)] = level
        level = VDD - level
        last = time
    wave[T >= last] = level
    return wave


def test_code_changes_both_directions():
    bits = [bit([2e-9, 6e-9, 20e-9]), bit([]), bit([30e-9])]
    assert code_changes(T, bits, 10e-9, VDD) == (2, 2)
    assert code_changes(T, bits, 1e-9, VDD) == (4, 0)


def test_no_bits_fails():
    with pytest.raises(MeasureError):
        code_changes(T, [], 10e-9, VDD)
