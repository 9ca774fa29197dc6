import numpy as np
import pytest

from benches import loop
from benches.deck import BenchError, T_REF

PERIOD = 250e-12


def test_first_injection_from_a_measured_crossing():
    ring = 0.1e-9 + PERIOD * np.arange(30)
    edge = loop.first_injection_edge(ring, 150e-12, -15e-12)
    assert edge >= loop.EARLIEST_EDGE + T_REF
    assert edge - PERIOD < loop.EARLIEST_EDGE + T_REF
    # tsam lands 15 ps before a crossing
    assert np.min(np.abs(ring - (edge + 150e-12 + 15e-12))) == pytest.approx(0, abs=1e-18)


def test_first_injection_beyond_the_run_is_extrapolated():
    ring = 0.1e-9 + PERIOD * np.arange(19)          # ends at 4.6 ns
    edge = loop.first_injection_edge(ring, 300e-12, -15e-12)
    grid = 0.1e-9 + PERIOD * np.arange(40)
    assert np.min(np.abs(grid - (edge + 300e-12 + 15e-12))) == pytest.approx(0, abs=1e-18)
    assert edge >= loop.EARLIEST_EDGE + T_REF


def test_too_few_crossings_fail():
    with pytest.raises(BenchError, match="too few"):
        loop.first_injection_edge(0.1e-9 + PERIOD * np.arange(5), 150e-12, 0.0)
