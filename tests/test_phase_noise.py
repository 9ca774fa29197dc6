import math
from pathlib import Path

import numpy as np
import pytest

from tools import phase_noise as pn
from tools.measure_error import MeasureError

CASES = Path(__file__).resolve().parent / "cases"
F_CARRIER = 4e9
F_REF = 250e6


# INTEGRATION

def test_white_floor_integrates_to_known_jitter():
    # -120 dBc/Hz flat at 4 GHz from 10 kHz to 125 MHz is 0.6291 ps rms, both sidebands counted
    edges, centres = pn.offset_bins(1e4, 125e6, 300)
    floor = 2 * 10 ** (-12) / (2 * math.pi * F_CARRIER) ** 2
    density = np.full(centres.size, floor)
    assert pn.phase_noise_dbc(density, F_CARRIER) == pytest.approx(np.full(centres.size, -120.0))
    expected = math.sqrt(floor * (125e6 - 1e4))
    assert pn.integrated_rms(edges, density) == pytest.approx(expected, rel=1e-9, abs=0)
    assert expected == pytest.approx(0.6291e-12, rel=1e-3, abs=0)


def test_integration_of_one_over_f_squared():
    # a 1/f^2 timing PSD integrates to c (1/a - 1/b)
    edges, centres = pn.offset_bins(1e4, 1e8, 4000)
    density = 1e-24 / centres ** 2
    assert pn.integrated_rms(edges, density) ** 2 == pytest.approx(1e-24 * (1e-4 - 1e-8), rel=1e-5, abs=0)


def test_rebin_keeps_power():
    lines = np.arange(0, 1000.0)
    density = np.where(lines == 100, 5.0, 0.0) + 0.01
    edges = np.array([50.0, 150.0, 600.0])
    binned = pn.rebin(lines, density, edges)
    assert binned[0] * 100 == pytest.approx(5.0 + 0.01 * 100)
    assert binned[1] * 450 == pytest.approx(0.01 * 450)


def test_sequence_psd_of_a_tone():
    # a 1 ps tone carries (1 ps)^2 / 2 of power
    n = np.arange(4096)
    x = 1e-12 * np.sin(2 * np.pi * 64 * n / 4096) + 3e-12
    lines, density = pn.sequence_psd(x, F_REF)
    assert np.sum(density) * (lines[1] - lines[0]) == pytest.approx(0.5e-24, rel=1e-9, abs=0)
    assert lines[np.argmax(density)] == pytest.approx(64 * F_REF / 4096)


# LOOP TRANSFER

@pytest.mark.parametrize("beta", [0.10, 0.13, 0.16])
def test_high_pass_is_half_power_at_its_corner(beta):
    corner = pn.high_pass_corner(beta, F_REF)
    assert pn.high_pass(np.array([corner]), beta, F_REF)[0] == pytest.approx(0.5, rel=1e-9)
    assert pn.high_pass(np.array([corner / 10]), beta, F_REF)[0] < 0.011
    # near the plan's -ln(1 - beta) f_ref / 2 pi
    assert corner == pytest.approx(-math.log(1 - beta) * F_REF / (2 * math.pi), rel=0.15)


def test_low_pass_passes_the_reference_at_low_offset():
    beta = 0.13
    assert pn.low_pass(np.array([10e3]), beta, F_REF)[0] == pytest.approx(1.0, abs=1e-4)
    assert pn.low_pass(np.array([100e6]), beta, F_REF)[0] < 0.01


def test_loop_shapes_at_half_the_reference():
    # at f_ref / 2, z = -1: the high-pass peaks at (2 / (2 - beta))^2, the low-pass is (beta / (2 - beta))^2
    beta = 0.13
    assert pn.high_pass(np.array([F_REF / 2]), beta, F_REF)[0] == pytest.approx((2 / (2 - beta)) ** 2)
    assert pn.low_pass(np.array([F_REF / 2]), beta, F_REF)[0] == pytest.approx((beta / (2 - beta)) ** 2)


def test_loop_rejects_bad_input():
    with pytest.raises(MeasureError, match="beta"):
        pn.high_pass(np.array([1e6]), 0.0, F_REF)
    with pytest.raises(MeasureError, match="half of f_ref"):
        pn.low_pass(np.array([200e6]), 0.13, F_REF)


# CYCLOSTATIONARY SUMS

def test_white_adds_mean_square_and_flicker_the_squared_mean():
    # two devices over four bias points
    isf = np.array([[1e12, 1e12, -1e12, -1e12], [2e12, 2e12, 2e12, 2e12]])
    white = np.full(isf.shape, 1e-24)
    flicker = np.full(isf.shape, 4e-20)
    white_sum, flicker_sum = pn.cyclostationary(isf, white, flicker)
    assert white_sum == pytest.approx(1e24 * 1e-24 + 4e24 * 1e-24)
    # the first device's ISF averages to zero, so only the second carries flicker
    assert flicker_sum == pytest.approx((2e12 * 2e-10) ** 2)


def test_noise_modulation_weights_the_isf():
    # noise on only while the ISF is positive
    isf = np.array([[1e12, -1e12]])
    flicker = np.array([[1e-20, 0.0]])
    _, flicker_sum = pn.cyclostationary(isf, np.zeros((1, 2)), flicker)
    assert flicker_sum == pytest.approx((0.5 * 1e12 * 1e-10) ** 2)
    _, flipped = pn.cyclostationary(-isf, np.zeros((1, 2)), flicker)
    assert flipped == pytest.approx(flicker_sum)


def test_free_timing_psd():
    f = np.array([1e6, 1e7])
    psd = pn.free_timing_psd(4e-6, 2.0, f)
    assert psd == pytest.approx((4e-6 + 2.0 / f) / (2 * np.pi * f) ** 2, rel=1e-6, abs=0)


def test_cyclostationary_rejects_garbled_input():
    with pytest.raises(MeasureError, match="equal 2-D"):
        pn.cyclostationary(np.ones((2, 3)), np.ones((2, 2)), np.ones((2, 3)))
    with pytest.raises(MeasureError, match="negative"):
        pn.cyclostationary(np.ones((1, 2)), -np.ones((1, 2)), np.ones((1, 2)))
    with pytest.raises(MeasureError, match="not finite"):
        pn.cyclostationary(np.array([[np.nan, 1.0]]), np.ones((1, 2)), np.ones((1, 2)))


def test_edge_timing_psd():
    f = np.array([1e5, 1e6])
    psd = pn.edge_timing_psd(1e-22, 1e-17, 20e-12, 100e-6, F_REF, f)
    white = 1e-22 * 20e-12 / (100e-6 ** 2 * F_REF)
    flicker = 1e-17 * (20e-12 / 100e-6) ** 2 / f
    assert psd == pytest.approx(white + flicker, rel=1e-6, abs=0)


# IMPULSE SENSITIVITY

def synthetic_ring(period=250e-12, kicks=(1.1e-9, 1.66e-9, 2.23e-9), shifts=(0.5e-12, -0.3e-12, 0.2e-12),
                   drift=2e-17, cycles=14):
    n = np.arange(cycles)
    rises = 0.3e-9 + period * n + drift * n ** 2
    falls = rises + period / 2 + 3e-12
    for kick, shift in zip(kicks, shifts):
        rises = rises + shift * (rises > kick)
        falls = falls + shift * (falls > kick)
    return rises, falls


def test_isf_of_known_kicks():
    rises, falls = synthetic_ring()
    kicks = np.array([1.1e-9, 1.66e-9, 2.23e-9])
    charges = np.array([2e-15, 2e-15, 4e-15])
    phases, isf, period, change = pn.isf_from_edges(rises, falls, kicks, charges, 100e-12)
    assert isf == pytest.approx([0.25e3, -0.15e3, 0.05e3], rel=1e-3)
    assert period == pytest.approx(250e-12, rel=1e-3, abs=0)
    assert change is None
    # the kick at 1.1 ns lies 0.05 ns after the rising edge at 1.05 ns
    assert phases[0] == pytest.approx(0.2, abs=0.01)


def test_isf_under_a_settling_period():
    # the period settles from 0.2 ps long with a time constant of five periods, as after start-up
    period = 250e-12
    kicks = (1.8e-9, 2.31e-9, 2.83e-9, 3.34e-9)
    shifts = (0.5e-12, 0.5e-12, 0.5e-12, 0.5e-12)
    n = np.arange(20)
    rises = 0.3e-9 + period * n + 0.2e-12 * 5 * (1 - np.exp(-n / 5))
    falls = rises + period / 2 + 3e-12
    for kick, shift in zip(kicks, shifts):
        rises = rises + shift * (rises > kick)
        falls = falls + shift * (falls > kick)
    _, isf, _, _ = pn.isf_from_edges(rises, falls, np.array(kicks), np.full(4, 1e-15), 140e-12)
    assert isf == pytest.approx(np.full(4, 0.5e3), rel=0.05)


def test_isf_step_gives_period_change():
    period = 250e-12
    rises, falls = synthetic_ring(cycles=20, kicks=(1.1e-9,), shifts=(0.4e-12,))
    step = 3.0e-9
    change = -0.2e-12
    rises = rises + change * np.clip((rises - step) / period, 0, None)
    falls = falls + change * np.clip((falls - step) / period, 0, None)
    _, isf, _, fitted = pn.isf_from_edges(rises, falls, np.array([1.1e-9]), np.array([1e-15]), 100e-12, step)
    assert fitted == pytest.approx(change, rel=0.02, abs=0)
    assert isf[0] == pytest.approx(0.4e3, rel=1e-2)


def test_isf_missed_edge_fails():
    rises, falls = synthetic_ring()
    with pytest.raises(MeasureError, match="missed"):
        pn.isf_from_edges(np.delete(rises, 6), falls, np.array([1.1e-9]), np.array([1e-15]), 100e-12)


def test_isf_rejects_garbled_input():
    rises, falls = synthetic_ring()
    with pytest.raises(MeasureError, match="charges"):
        pn.isf_from_edges(rises, falls, np.array([1.1e-9, 1.66e-9]), np.array([1e-15]), 100e-12)
    with pytest.raises(MeasureError, match="not finite"):
        pn.isf_from_edges(np.append(rises, np.nan), falls, np.array([1.1e-9]), np.array([1e-15]), 100e-12)
    with pytest.raises(MeasureError, match="too few settled edges"):
        pn.isf_from_edges(rises, falls, np.array([1.1e-9, 1.12e-9]), np.array([1e-15, 1e-15]), 100e-12)


def test_periodic_interpolation_wraps():
    phases = np.array([0.1, 0.6])
    values = np.array([1.0, 3.0])
    assert pn.periodic_interp(phases, values, [0.35, 0.85, 1.35])[0] == pytest.approx(2.0)
    assert pn.periodic_interp(phases, values, [0.85])[0] == pytest.approx(2.0)
    assert pn.periodic_interp(phases, values, [-0.4])[0] == pytest.approx(3.0)


# TRACKER DITHER

def four_period_cycle(beta):
    """Errors of the tracker's cycle at a quarter of a fine step, in units of the edge move of one
    fine step a period, worked out by hand.

    The code's fraction bits run 16, 18, 16, 14 (two LSBs a period toward the sign), so the
    accumulator carries once in four periods and the fine code is 129, 128, 128, 128 against
    128.25. The error then follows e' = (1 - beta) e + u with u = 3/4, -1/4, -1/4, -1/4, and the
    periodic solution starts from e0 = (3/4 r^3 - 1/4 (r^2 + r + 1)) / (1 - r^4), r = 1 - beta.
    """
    r = 1 - beta
    cycle = [(0.75 * r ** 3 - 0.25 * (r ** 2 + r + 1)) / (1 - r ** 4)]
    for u in (0.75, -0.25, -0.25):
        cycle.append(r * cycle[-1] + u)
    return np.array(cycle)


def test_four_period_cycle_is_self_consistent():
    # the code steps up after e0 and e3, which must be early, and down after e1 and e2
    cycle = four_period_cycle(0.13)
    assert cycle[0] < 0 and cycle[1] > 0 and cycle[2] > 0 and cycle[3] < 0
    assert (1 - 0.13) * cycle[3] - 0.25 == pytest.approx(cycle[0])
    assert np.mean(cycle) == pytest.approx(0.0, abs=1e-9)


def test_dither_rms_of_the_four_period_cycle():
    # a higher fine code runs the ring slower, so the gain is negative
    beta, gain = 0.13, -1.3e6
    step = abs(gain) / F_CARRIER / F_REF          # 1.3 ps a period
    expected = np.sqrt(np.mean(four_period_cycle(beta) ** 2)) * step
    assert expected == pytest.approx(0.3879e-12, rel=1e-3, abs=0)
    errors = pn.tracker_dither(beta, gain, F_CARRIER, F_REF, 0.25, 4096)
    assert np.std(errors) == pytest.approx(expected, rel=0.10, abs=0)
    assert abs(np.mean(errors)) < 0.01 * expected


def test_dither_rejects_bad_input():
    with pytest.raises(MeasureError):
        pn.tracker_dither(0.13, 0.0, F_CARRIER, F_REF, 0.3, 4096)
    with pytest.raises(MeasureError):
        pn.tracker_dither(1.2, -1e6, F_CARRIER, F_REF, 0.3, 4096)


# NOISE TABLES

def test_noise_table_reads_first_of_repeated_names():
    table = pn.read_noise_table(CASES / "noise_table.txt")
    assert table["frequency"] == pytest.approx([1e6, 4e9])
    assert table["onoise_n.xring.nmp0_id"] == pytest.approx([6.6e-12, 6.6e-12], rel=1e-6, abs=0)
    assert table["onoise_spectrum"][1] == pytest.approx(7.5e-11, rel=1e-6, abs=0)


@pytest.mark.parametrize("name", ["noise_table_garbled.txt", "noise_table_ragged.txt", "empty.txt",
                                  "no_such_table.txt"])
def test_noise_table_garbled_or_missing_fails(name):
    with pytest.raises(MeasureError):
        pn.read_noise_table(CASES / name)


# FIGURE OF MERIT

def test_figure_of_merit_known_answer():
    # -85 dBc/Hz at 1 MHz from 4 GHz is -157.04 dBc/Hz at 1 mW, and 2 mW costs 3.01 dB
    assert pn.figure_of_merit(-85.0, F_CARRIER, 1e6, 1e-3) == pytest.approx(-157.0412, abs=1e-4)
    assert pn.figure_of_merit(-85.0, F_CARRIER, 1e6, 2e-3) == pytest.approx(-154.0309, abs=1e-4)
    assert pn.figure_of_merit(-105.0, F_CARRIER, 10e6, 1e-3) == pytest.approx(-157.0412, abs=1e-4)


def test_figure_of_merit_rejects_bad_input():
    with pytest.raises(MeasureError):
        pn.figure_of_merit(-85.0, F_CARRIER, 1e6, 0.0)
    with pytest.raises(MeasureError):
        pn.figure_of_merit(float("-inf"), F_CARRIER, 1e6, 1e-3)
