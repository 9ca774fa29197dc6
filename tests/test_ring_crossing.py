import numpy as np
import pytest

from benches import blocks
from benches.deck import BenchError

PERIOD = 250e-12
RING = 0.1e-9 + PERIOD * np.arange(10)          # last crossing at 2.35 ns


def test_measured_crossing_at_or_after_earliest():
    assert blocks.ring_crossing_after(RING, 1.0e-9, PERIOD) == pytest.approx(1.1e-9, abs=1e-18)
    assert blocks.ring_crossing_after(RING, 1.1e-9, PERIOD) == pytest.approx(1.1e-9, abs=1e-18)


def test_crossing_past_the_run_is_carried_on_at_the_period():
    # 2.4 ns is 0.05 ns after the last crossing, so the next lies one period on
    assert blocks.ring_crossing_after(RING, 2.4e-9, PERIOD) == pytest.approx(2.6e-9, abs=1e-18)
    # a longer period carries it further: 2.35 + 2 * 0.3 ns for 2.9 ns
    assert blocks.ring_crossing_after(RING, 2.9e-9, 300e-12) == pytest.approx(2.95e-9, abs=1e-18)


def test_a_run_without_crossings_fails():
    with pytest.raises(BenchError, match="no ring crossing"):
        blocks.ring_crossing_after([], 1e-9, PERIOD)
