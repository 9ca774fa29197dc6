import numpy as np
import pytest

from benches import kick
from benches.deck import BenchError
from benches.kick import crossing_near, joined_kicks, kicks_from_phases, split_plan
from tools.measure_error import MeasureError

PERIOD = 250e-12
SPACING = 0.75e-9


# SPLITTING A PLAN

def loop_plan():
    return kick.Plan([(x * 1e-12, 3, True) for x in (-50, -40, -30, -20, -15, -10, 0, 15, 30)])


def test_split_runs_measure_every_edge_once_in_plan_order():
    plan = loop_plan()
    first, second = split_plan(plan, kick.SECOND_RUN)
    assert first.open_end and second.open_end and not plan.open_end
    assert first.points[:-1] + second.points[:-1] == plan.points[:-1]
    # each run closes on the edge that followed its last one
    assert first.points[-1] == second.points[0]
    assert second.points[-1] == plan.points[-1]
    # the second run holds the last group of kicks and the quiet edge after it
    assert [point[0] * 1e12 for point in second.points[:-1]] == pytest.approx([0, 15, 30, -5])
    assert len(first.points) - 1 == 9


@pytest.mark.parametrize("second", [1, 12])
def test_split_at_either_end(second):
    plan = loop_plan()
    first, last = split_plan(plan, second)
    assert len(first.points) - 1 == 13 - second and len(last.points) - 1 == second


@pytest.mark.parametrize("second", [0, 13])
def test_split_leaving_a_run_empty_fails(second):
    with pytest.raises(BenchError):
        split_plan(loop_plan(), second)


def test_split_of_an_open_plan_fails():
    with pytest.raises(BenchError):
        split_plan(split_plan(loop_plan(), 4)[0], 2)


# JOINED QUIET REFERENCE

def run_phases(steps):
    return np.concatenate([[2e-9], 2e-9 + np.cumsum(3 * PERIOD + np.asarray(steps))])


def edge_times(count):
    return 2.3e-9 + SPACING * np.arange(count)


def drifting_run(kicked, snaps, kicks):
    """Steps of a run with the ring's own drift (0.04 ps an edge), kickback of 0.3 ps on a snapshot of 1,
    and the given kicks at the kicked edges."""
    count = len(snaps)
    times = edge_times(count)
    steps = 0.04e-12 * (times[:-1] - times[0]) / SPACING + 0.3e-12 * np.asarray(snaps[:-1], dtype=float)
    steps = steps - np.asarray(kicks)
    quiet = np.ones(count, dtype=bool)
    quiet[kicked] = False
    return run_phases(steps), times, quiet, np.asarray(snaps)


def test_runs_from_one_start_share_the_quiet_reference():
    # two quiet edges a run, too few for drift and kickback alone, enough together
    first = drifting_run([1, 2, 3, 5, 6], [0, 0, 1, 1, 1, 0, 1, 0],
                         [0, 2.0e-12, -0.5e-12, 1.0e-12, 0, -1.5e-12, -0.2e-12])
    second = drifting_run([0, 2, 3, 4], [1, 0, 1, 0, 1, 1, 0],
                          [-0.8e-12, 0, 0.4e-12, -2.2e-12, 1.1e-12, 0])
    for run in (first, second):
        with pytest.raises(MeasureError):
            kicks_from_phases(*run[:2], PERIOD, *run[2:])
    kicks = joined_kicks([first, second], PERIOD)
    assert np.allclose(kicks[0] * 1e12, [0, 2.0, -0.5, 1.0, 0, -1.5, -0.2], atol=1e-6)
    assert np.allclose(kicks[1] * 1e12, [-0.8, 0, 0.4, -2.2, 1.1, 0], atol=1e-6)


def test_joined_single_run_is_the_run_itself():
    run = drifting_run([1, 2, 4, 5], [0, 1, 0, 1, 0, 1, 0, 1, 0],
                       [0, 1.2e-12, -0.7e-12, 0, 0.9e-12, -0.3e-12, 0, 0])
    assert np.array_equal(joined_kicks([run], PERIOD)[0], kicks_from_phases(*run[:2], PERIOD, *run[2:]))


def test_joined_runs_in_either_order():
    first = drifting_run([1, 2, 3], [0, 1, 0, 1, 1, 0], [0, 1.5e-12, -1.0e-12, 0.5e-12, 0])
    second = drifting_run([1, 3], [1, 0, 1, 0, 1], [0, -2.0e-12, 0, 0.6e-12])
    forward = joined_kicks([first, second], PERIOD)
    backward = joined_kicks([second, first], PERIOD)
    assert np.allclose(forward[0], backward[1], atol=1e-18)
    assert np.allclose(forward[1], backward[0], atol=1e-18)
    assert forward[1][1] == pytest.approx(-2.0e-12, abs=1e-18)


def test_joined_runs_with_a_garbled_run_fail():
    first = drifting_run([1, 2], [0, 1, 0, 1, 0], [0, 1.0e-12, -1.0e-12, 0])
    before, times, quiet, snaps = drifting_run([1], [1, 0, 1, 0], [0, 0.5e-12, 0])
    with pytest.raises(MeasureError):
        joined_kicks([first, (before[::-1], times, quiet, snaps)], PERIOD)
    with pytest.raises(MeasureError):
        joined_kicks([first, (before, times[:-1], quiet, snaps)], PERIOD)


# PHASE BEFORE AN OPEN END

def test_crossing_near_the_placed_one():
    ring = 1e-9 + PERIOD * np.arange(12) + 3e-12
    assert crossing_near(ring, 1e-9 + 5 * PERIOD, PERIOD) == pytest.approx(ring[5], abs=1e-18)
    assert crossing_near(ring[::-1], 1e-9 + 5 * PERIOD + 0.2 * PERIOD, PERIOD) == pytest.approx(ring[5], abs=1e-18)


def test_crossing_far_from_the_placed_one_or_missing_fails():
    ring = 1e-9 + PERIOD * np.arange(6)
    with pytest.raises(MeasureError):
        crossing_near(ring, 1e-9 + 2.5 * PERIOD, PERIOD)
    with pytest.raises(MeasureError):
        crossing_near(ring, 1e-9 + 7 * PERIOD, PERIOD)
    with pytest.raises(MeasureError):
        crossing_near([], 1e-9, PERIOD)


# OPEN END OF A RUN

VDD = 0.7
DELAY = 120e-12


def synthetic_deck(kicks, calls):
    """Stand-in for run_deck: a ring of PERIOD from a crossing at 0.013 ns, advanced by kicks
    (edge index to seconds) 40 ps after those edges' tsam, with tsam DELAY after every edge."""

    def run(env, band, fine, rises, codes, enables, t_stop, tag, spacing, high):
        calls.append((rises, t_stop))
        t = np.arange(0.0, t_stop, 1e-12)
        shift = np.zeros_like(t)
        for index, size in kicks.items():
            shift[t > rises[index] + DELAY + 40e-12] += size
        phase = 2 * np.pi * (t - 0.013e-9 + shift) / PERIOD
        tsam = np.zeros_like(t)
        for rise in rises:
            ramp = np.clip((t - rise - DELAY) / 10e-12 + 0.5, 0, 1)
            tsam += VDD * np.where(t < rise + DELAY + 100e-12, ramp, 0)
        pulse = np.zeros_like(t)
        for rise in rises:
            pulse[(t > rise + 10e-12) & (t < rise + 60e-12)] = VDD
        wave = {"time": t, "v(xtop.ph0)": VDD / 2 * (1 + np.sin(phase)), "v(xtop.ph4)": VDD / 2 * (1 - np.sin(phase)),
                "v(tsam)": tsam, "v(snap0)": np.zeros_like(t), "v(xtop.ig0)": pulse,
                "v(xtop.xinjgen.b1)": pulse, "v(xtop.xinjgen.a5)": pulse, "v(refb)": pulse}
        return wave, 0.0

    return run


def ring_start():
    return {"period": PERIOD, "cycles": 3, "delay": DELAY, "refb_tsam": 80e-12,
            "last": (np.nan, 0.013e-9 + 5 * PERIOD), "rises": [0.05e-9, 0.8e-9, 1.55e-9]}


def open_plan():
    """Two quiet edges and a kick, closed by a quiet edge that is placed but not run."""
    plan = kick.Plan([])
    plan.points = [(-21e-12, 0, False), (-5e-12, 0, False), (-20e-12, 3, True), (-13e-12, 0, False)]
    plan.open_end = True
    return plan


@pytest.mark.parametrize("size", [1.5e-12, -0.8e-12])
def test_open_end_reads_the_last_kick_before_its_edge(monkeypatch, size):
    calls = []
    monkeypatch.setattr(kick, "run_deck", synthetic_deck({5: size}, calls))
    result, _ = kick.run_plan({"vdd": VDD}, 9, 181, open_plan(), ring_start(), "open")
    rises, t_stop = calls[0]
    assert len(rises) == 7
    assert t_stop < rises[-1] + DELAY - PERIOD / 4
    assert result["errors"] * 1e12 == pytest.approx([-21, -5, -20], abs=0.01)
    kicks = kicks_from_phases(result["before"], result["times"], PERIOD, result["quiet"], result["decisions"])
    assert kicks[-1] == pytest.approx(size, abs=2e-15)
    assert np.allclose(kicks[:-1], 0, atol=2e-15)


def test_open_end_far_from_its_placed_crossing_fails(monkeypatch):
    # half a period of advance moves the phase before out of reach
    monkeypatch.setattr(kick, "run_deck", synthetic_deck({5: PERIOD / 2}, []))
    with pytest.raises(MeasureError):
        kick.run_plan({"vdd": VDD}, 9, 181, open_plan(), ring_start(), "open")
