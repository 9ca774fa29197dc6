import numpy as np
import pytest

from tools.measure_error import MeasureError
from tools.spur import ref_spur_dbc

F_CARRIER = 4e9
F_REF = 250e6


def modulated(amplitude, references=8, phase=0.3, start=2e-9):
    n = np.arange(16 * references)
    t = start + n / F_CARRIER
    return t + amplitude * np.sin(2 * np.pi * F_REF * (t - start) + phase)


def test_one_ps_gives_minus_38():
    assert ref_spur_dbc(modulated(1e-12), F_CARRIER, F_REF) == pytest.approx(-38.0, abs=0.3)


def test_half_amplitude_is_6_db_lower():
    full = ref_spur_dbc(modulated(1e-12), F_CARRIER, F_REF)
    half = ref_spur_dbc(modulated(0.5e-12), F_CARRIER, F_REF)
    assert full - half == pytest.approx(6.02, abs=0.05)


def test_partial_reference_period_is_dropped():
    # 8.5 reference periods of edges: the last half period must not leak
    edges = modulated(1e-12, references=9)[: 16 * 8 + 8]
    assert ref_spur_dbc(edges, F_CARRIER, F_REF) == pytest.approx(-38.02, abs=0.02)


def test_other_tones_are_rejected():
    # a 2 ps tone at twice f_ref and a constant offset do not reach the f_ref bin
    t = modulated(0)
    edges = t + 2e-12 * np.sin(2 * np.pi * 2 * F_REF * t) + 10e-12
    edges = edges + 0.1e-12 * np.sin(2 * np.pi * F_REF * t)
    assert ref_spur_dbc(edges, F_CARRIER, F_REF) == pytest.approx(-58.0, abs=0.1)


def test_clean_clock():
    assert ref_spur_dbc(modulated(0), F_CARRIER, F_REF) < -150


def test_too_short():
    with pytest.raises(MeasureError, match="2 whole periods"):
        ref_spur_dbc(modulated(1e-12)[:31], F_CARRIER, F_REF)


def test_missing_edge():
    edges = np.delete(modulated(1e-12), 40)
    with pytest.raises(MeasureError, match="missed edge"):
        ref_spur_dbc(edges, F_CARRIER, F_REF)
