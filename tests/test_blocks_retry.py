import numpy as np
import pytest

from benches import blocks
from benches.deck import BenchError

ENV = {"dir": None, "vdd": 0.7}


def fake_edges(counts, period):
    """ring_edges stand-in that gives the listed numbers of edges, one call after another."""
    calls = []

    def edges(env, band, fine, tag, segment):
        calls.append(segment)
        count = counts[len(calls) - 1]
        return blocks.FIRST_SETTLE + period * np.arange(count), 1.0
    return edges, calls


def test_short_segment_runs_again_at_twice_the_length(monkeypatch):
    edges, calls = fake_edges([2, 5], 400e-12)
    monkeypatch.setattr(blocks, "ring_edges", edges)
    values, cpu = blocks.stepped_frequencies(ENV, [(25, 128)], "bands", segment=1.1e-9)
    assert calls == [1.1e-9, 2.2e-9]
    assert values[0] == pytest.approx(2.5e9)
    assert cpu == 2.0


def test_enough_edges_run_once(monkeypatch):
    edges, calls = fake_edges([4, 4], 250e-12)
    monkeypatch.setattr(blocks, "ring_edges", edges)
    values, _ = blocks.stepped_frequencies(ENV, [(10, 0), (11, 0)], "bands")
    assert calls == [blocks.SEGMENT, blocks.SEGMENT]
    assert values == pytest.approx([4.0e9, 4.0e9])


def test_no_oscillation_at_twice_the_length_fails(monkeypatch):
    edges, _ = fake_edges([1, 2], 300e-12)
    monkeypatch.setattr(blocks, "ring_edges", edges)
    with pytest.raises(BenchError, match="does not oscillate"):
        blocks.stepped_frequencies(ENV, [(31, 255)], "bands")
