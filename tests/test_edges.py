import numpy as np
import pytest

from tools.edges import crossings, crossings_diff
from tools.measure_error import MeasureError

PERIOD = 250e-12


def trapezoid(t, rise_at, fall_at, edge=15e-12, vdd=0.7):
    up = np.clip((t - rise_at) / edge, 0, 1)
    down = np.clip((t - fall_at) / edge, 0, 1)
    return vdd * (up - down)


def test_rise_and_fall_are_not_swapped():
    t = np.arange(0, 600e-12, 1e-12)
    v = trapezoid(t, 100e-12, 300e-12)

    # rise crosses mid-rail 7.5 ps after its start, fall likewise
    np.testing.assert_allclose(crossings(t, v, 0.35, "rise"), [107.5e-12], atol=1e-16)
    np.testing.assert_allclose(crossings(t, v, 0.35, "fall"), [307.5e-12], atol=1e-16)

    # an off-centre level moves the two edges in opposite directions
    np.testing.assert_allclose(crossings(t, v, 0.07, "rise"), [101.5e-12], atol=1e-16)
    np.testing.assert_allclose(crossings(t, v, 0.07, "fall"), [313.5e-12], atol=1e-16)


def test_interpolates_between_coarse_samples():
    t = np.array([0.0, 10e-12, 20e-12, 30e-12])
    v = np.array([0.0, 0.1, 0.5, 0.7])
    np.testing.assert_allclose(crossings(t, v, 0.35, "rise"), [16.25e-12], rtol=1e-12)


def test_clock_edge_count():
    t = np.arange(0, 10 * PERIOD, 0.5e-12)
    v = 0.35 + 0.35 * np.sin(2 * np.pi * t / PERIOD)
    rises = crossings(t, v, 0.35, "rise")
    falls = crossings(t, v, 0.35, "fall")
    np.testing.assert_allclose(rises, np.arange(1, 10) * PERIOD, atol=0.01e-12)
    np.testing.assert_allclose(falls, (np.arange(10) + 0.5) * PERIOD, atol=0.01e-12)


def test_ringing_slow_edge_gives_one_edge():
    # a 2 ns ramp with 4 mV of ringing and 1 mV of noise recrosses the level
    t = np.arange(0, 3e-9, 0.25e-12)
    noise = np.random.default_rng(7).normal(0, 1e-3, t.size)
    v = (0.7 * np.clip((t - 0.5e-9) / 2e-9, 0, 1)
         + 0.004 * np.sin(2 * np.pi * 50e9 * t) + noise)
    raw = np.flatnonzero((v[:-1] < 0.35) & (v[1:] >= 0.35))
    assert raw.size > 3
    rises = crossings(t, v, 0.35, "rise")
    assert rises.size == 1
    assert rises[0] == pytest.approx(1.5e-9, abs=20e-12)
    assert crossings(t, v, 0.35, "fall").size == 0
    assert crossings(t, v, 0.35, "rise", hysteresis=0).size == raw.size


def test_differential():
    t = np.arange(0, 4 * PERIOD, 0.5e-12)
    a = 0.35 + 0.3 * np.sin(2 * np.pi * t / PERIOD)
    b = 0.35 - 0.3 * np.sin(2 * np.pi * t / PERIOD)
    np.testing.assert_allclose(crossings_diff(t, a, b, "rise"), np.arange(1, 4) * PERIOD,
                               atol=0.01e-12)
    np.testing.assert_allclose(crossings_diff(t, b, a, "rise"), (np.arange(4) + 0.5) * PERIOD,
                               atol=0.01e-12)


def test_bad_arguments():
    t = np.arange(5.0)
    with pytest.raises(MeasureError, match="direction"):
        crossings(t, t, 2.0, "up")
    with pytest.raises(MeasureError, match="shape"):
        crossings(t, t[:4], 2.0, "rise")
    with pytest.raises(MeasureError, match="increasing"):
        crossings(t[::-1], t, 2.0, "rise")
