import numpy as np
import pytest

from benches.deck import BenchError
from benches.phase_select import (edge_time, gate_pulses, injection_edges, injector_check, pointers,
                                  ramp, reference, select_levels)
from tools.edges import crossings
from tools.measure_error import MeasureError

VDD = 0.7
T_REF = 4e-9
EDGES = [1e-9 + k * T_REF for k in range(5)]
T = np.arange(0, 20e-9, 1e-12)
DRIVER = {"fall_delay": 60e-12, "fall_edge": 24e-12, "rise_delay": 30e-12, "rise_edge": 40e-12}


def triangle(start, width, peak=0.6):
    middle = start + width / 2
    return np.clip(peak * (1 - abs(T - middle) / (width / 2)), 0, None)


def gates_on(schedule, widths=None, delay=100e-12):
    gates = np.zeros((8, T.size))
    for j, (edge, gate) in enumerate(zip(EDGES, schedule)):
        gates[gate] += triangle(edge + delay, 100e-12 if widths is None else widths[j])
    return gates


# GATE PULSES

def test_triangle_area_and_peak():
    peaks, areas = gate_pulses(T, gates_on([3, 3, 3, 3, 3]), EDGES, T_REF / 2)
    assert areas[0, 3] == pytest.approx(0.5 * 0.6 * 100e-12, rel=1e-3, abs=0)
    assert peaks[0, 3] == pytest.approx(0.6, rel=1e-3)
    assert np.all(areas[:, [0, 1, 2, 4, 5, 6, 7]] == 0)


def test_pulse_before_its_edge_is_not_counted():
    peaks, _ = gate_pulses(T, gates_on([2, 2, 2, 2, 2], delay=-300e-12), EDGES, T_REF / 2)
    assert np.all(peaks < 0.1)


def test_schedule_met():
    schedule = pointers()
    peaks, areas = gate_pulses(T, gates_on(schedule), EDGES, T_REF / 2)
    wrong, missing, least = injector_check(peaks, areas, schedule, VDD / 4)
    assert (wrong, missing) == (0, 0)
    assert least == pytest.approx(100, abs=0.1)


@pytest.mark.parametrize("short", [1, 3])
def test_half_width_pulse_reads_half(short):
    schedule = pointers()
    widths = [100e-12] * 5
    widths[short] = 50e-12
    peaks, areas = gate_pulses(T, gates_on(schedule, widths), EDGES, T_REF / 2)
    wrong, missing, least = injector_check(peaks, areas, schedule, VDD / 4)
    assert (wrong, missing) == (0, 0)
    assert least == pytest.approx(50, abs=0.5)


def test_pulse_on_the_wrong_gate():
    schedule = pointers()
    fired = list(schedule)
    fired[2] = (schedule[2] + 1) % 8
    peaks, areas = gate_pulses(T, gates_on(fired), EDGES, T_REF / 2)
    wrong, missing, least = injector_check(peaks, areas, schedule, VDD / 4)
    assert (wrong, missing) == (1, 1)
    assert least == pytest.approx(0, abs=0.1)


def test_garbled_gates_fail():
    gates = gates_on(pointers())
    gates[4, 500] = np.nan
    with pytest.raises(MeasureError, match="non-finite"):
        gate_pulses(T, gates, EDGES, T_REF / 2)
    with pytest.raises(MeasureError, match="do not match"):
        gate_pulses(T[:-1], gates_on(pointers()), EDGES, T_REF / 2)
    with pytest.raises(MeasureError, match="outside"):
        gate_pulses(T, gates_on(pointers()), EDGES + [19e-9], T_REF / 2)


def test_bad_schedule_fails():
    peaks, areas = gate_pulses(T, gates_on(pointers()), EDGES, T_REF / 2)
    with pytest.raises(MeasureError, match="scheduled gates"):
        injector_check(peaks, areas, pointers()[:-1], VDD / 4)
    with pytest.raises(MeasureError, match="out of range"):
        injector_check(peaks, areas, [0, 1, 3, 2, 8], VDD / 4)
    with pytest.raises(MeasureError, match="no scheduled gate"):
        injector_check(peaks * 0, areas * 0, pointers(), VDD / 4)


# SELECT STIMULUS

def sampled(points):
    times, levels = zip(*points)
    return np.interp(T, times, levels)


def test_select_edges_follow_refb_with_the_flop_delay():
    refb = [edge + 30e-12 for edge in EDGES[:-1]]
    levels = select_levels(VDD, refb, DRIVER)
    schedule = pointers()
    for j, (old, new) in enumerate(zip(schedule, schedule[1:])):
        if old == new:
            continue
        window = (T > refb[j]) & (T < refb[j] + 1e-9)
        fall = crossings(T[window], sampled(levels[new])[window], VDD / 2, "fall")
        rise = crossings(T[window], sampled(levels[old])[window], VDD / 2, "rise")
        assert fall == pytest.approx([refb[j] + DRIVER["fall_delay"]], abs=0.1e-12)
        assert rise == pytest.approx([refb[j] + DRIVER["rise_delay"]], abs=0.1e-12)


def test_select_levels_are_one_hot_between_changes():
    refb = [edge + 30e-12 for edge in EDGES[:-1]]
    levels = select_levels(VDD, refb, DRIVER)
    for j, pointer in enumerate(pointers()):
        quiet = (refb[j - 1] if j else 0.0) + 0.5e-9
        selected = [k for k in range(8) if np.interp(quiet, *zip(*levels[k])) < VDD / 2]
        assert selected == [pointer]


def test_edge_time_of_a_ramp():
    v = np.clip((T - 1e-9) / 40e-12, 0, 1) * VDD
    assert edge_time(T, v, VDD, "rise") == pytest.approx(32e-12, rel=1e-3, abs=0)
    assert edge_time(T, VDD - v, VDD, "fall") == pytest.approx(32e-12, rel=1e-3, abs=0)
    with pytest.raises(BenchError):
        edge_time(T, VDD - v, VDD, "rise")


# INJECTION EDGES

RING = 0.3e-9 + 250e-12 * np.arange(24)


def test_edges_meet_every_fourth_crossing():
    edges = injection_edges(RING, 80e-12, 0.9e-9, 5, 4)
    # the first crossing that an edge at or after 0.9 ns meets is 1.05 ns
    assert edges == pytest.approx([1.05e-9 - 80e-12 + k * 1e-9 for k in range(5)], abs=1e-15)


def test_edges_follow_the_measured_crossings():
    ring = RING.copy()
    ring[11:] += 3e-12
    edges = injection_edges(ring, 80e-12, 0.9e-9, 3, 4)
    assert edges[1] - edges[0] == pytest.approx(1e-9, abs=1e-15)
    assert edges[2] - edges[1] == pytest.approx(1.003e-9, abs=1e-15)


def test_too_few_crossings_fail():
    with pytest.raises(BenchError, match="crossing"):
        injection_edges(RING, 80e-12, 0.9e-9, 7, 4)
    with pytest.raises(BenchError, match="no ring crossing"):
        injection_edges(RING, 80e-12, 7e-9, 1, 4)


def test_garbled_crossings_fail():
    with pytest.raises(BenchError, match="increasing"):
        injection_edges(RING[::-1], 80e-12, 0.9e-9, 5, 4)
    with pytest.raises(BenchError, match="spacing"):
        injection_edges(RING, 80e-12, 0.9e-9, 5, 0)


def test_reference_edges_and_overlap():
    text = reference(VDD, [(0.1e-9, 0.2e-9), (1e-9, 0.5e-9)], 2e-9)
    pwl = text.split("PWL(")[1].split(")")[0].split()
    points = np.array(pwl, dtype=float).reshape(-1, 2)
    wave = np.interp(T, points[:, 0], points[:, 1])
    assert crossings(T, wave, VDD / 2, "rise") == pytest.approx([0.1e-9, 1e-9], abs=0.5e-12)
    assert crossings(T, wave, VDD / 2, "fall") == pytest.approx([0.3e-9, 1.5e-9], abs=0.5e-12)
    with pytest.raises(BenchError, match="overlap"):
        reference(VDD, [(0.1e-9, 0.5e-9), (0.5e-9, 0.5e-9)], 2e-9)
