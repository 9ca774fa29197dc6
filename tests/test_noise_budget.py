from pathlib import Path

import numpy as np
import pytest

from benches import noise
from benches.deck import BenchError
from tools import phase_noise as pn

CASES = Path(__file__).resolve().parent / "cases"

# ph0's sensitivity over the cycle and the mean sensitivity of vddr, in s/C
ISF_PHASES = np.array([0.0, 0.25, 0.5, 0.75])
ISF = np.array([1e12, 2e12, 3e12, 4e12])
MEAN_VDDR = 0.5e12


def small_ring():
    return noise.ring_devices((CASES / "noise_ring.sp").read_text())


def tables():
    return [pn.read_noise_table(CASES / f"noise_ring_point{point}.txt") for point in range(2)]


def by_name(kept, values):
    return {name: row for (name, *_), row in zip(kept, values)}


# NETLIST AND WEIGHTS

def test_devices_of_the_ring_subcircuit_only():
    names = [name for name, _, _ in small_ring()]
    assert names == ["Nheader", "Nmp2", "Nmn0", "Nb3_1", "Rb3_1", "Rleak0", "Ndecap"]


def test_weights_of_the_summed_output():
    kept = noise.noisy_devices(small_ring())
    weights = {name: weight for name, _, _, weight in kept}
    # the header feeds vddr, which counts twice; a stage device runs from a phase node to vddr
    assert weights == {"Nheader": 2, "Nmp2": -1, "Nmn0": 1, "Nb3_1": 1, "Rb3_1": 1}


def test_device_across_two_phase_nodes_fails():
    devices = noise.ring_devices((CASES / "noise_ring_shorted.sp").read_text())
    with pytest.raises(BenchError, match="Rpair"):
        noise.noisy_devices(devices)


def test_ring_without_header_fails():
    text = (CASES / "noise_ring.sp").read_text().replace("Nheader", "Nsupply")
    with pytest.raises(BenchError, match="header"):
        noise.ring_devices(text)


# NODE MAPPING

def test_node_mapping_follows_the_ring_order():
    kept, gains, _, _ = noise.ring_terms(small_ring(), tables(), ISF_PHASES, ISF, MEAN_VDDR)
    gains = by_name(kept, gains)
    # ph2 lags ph0 by a quarter period, so at phase 0 it reads ph0's sensitivity at 0.75
    assert gains["Nmp2"] == pytest.approx([4e12 - MEAN_VDDR, 2e12 - MEAN_VDDR])
    assert gains["Nmn0"] == pytest.approx([1e12, 3e12])
    # a bank plate of node 3 takes node 3's sensitivity, 3/8 of a period behind ph0
    assert gains["Nb3_1"] == pytest.approx([3.5e12, 1.5e12])
    assert gains["Rb3_1"] == pytest.approx([3.5e12, 1.5e12])
    assert gains["Nheader"] == pytest.approx([MEAN_VDDR, MEAN_VDDR])


# NOISE OF EACH DEVICE

def test_white_and_flicker_of_each_device():
    kept, _, whites, flickers = noise.ring_terms(small_ring(), tables(), ISF_PHASES, ISF, MEAN_VDDR)
    whites = by_name(kept, whites)
    flickers = by_name(kept, flickers)
    assert whites["Nmp2"] == pytest.approx([1e-24, 2e-24], rel=1e-6, abs=0)
    assert flickers["Nmp2"] == pytest.approx([1e-18, 1e-18], rel=1e-6, abs=0)
    assert whites["Nmn0"] == pytest.approx([4e-24, 4e-24], rel=1e-6, abs=0)
    assert flickers["Nmn0"] == pytest.approx([0.0, 9e-18], rel=1e-6, abs=0)
    # the header's generator reads twice its current in the summed output
    assert whites["Nheader"] == pytest.approx([9e-24, 9e-24], rel=1e-6, abs=0)
    assert flickers["Nheader"] == pytest.approx([4e-18, 4e-18], rel=1e-6, abs=0)


def test_sums_of_the_small_ring():
    kept, gains, whites, flickers = noise.ring_terms(small_ring(), tables(), ISF_PHASES, ISF, MEAN_VDDR)
    (ring_white, ring_flicker), (header_white, header_flicker) = noise.ring_sums(kept, gains, whites, flickers)
    # white: mean over the points of gain^2 white, summed over devices
    #   Nmp2 (12.25 + 4.5) / 2, Nmn0 (4 + 36) / 2, Nb3_1 12.25 / 2, Rb3_1 (24.5 + 4.5) / 2
    assert ring_white == pytest.approx(8.375 + 20 + 6.125 + 14.5, rel=1e-6)
    # flicker: square of the mean over the points of gain sqrt(flicker)
    #   Nmp2 ((3500 + 1500) / 2)^2, Nmn0 (9000 / 2)^2, Rb3_1 as Nmp2
    assert ring_flicker == pytest.approx(6.25e6 + 20.25e6 + 6.25e6, rel=1e-6)
    assert header_white == pytest.approx(0.25 * 9, rel=1e-6)
    assert header_flicker == pytest.approx(1000.0 ** 2, rel=1e-6)


def test_missing_generator_fails():
    short = tables()
    del short[1]["onoise_r.xring.rb3_1_1overf"]
    with pytest.raises(BenchError, match="rb3_1"):
        noise.ring_terms(small_ring(), short, ISF_PHASES, ISF, MEAN_VDDR)


# TRACKER DITHER IN THE BUDGET

def test_budget_dither_of_the_four_period_cycle():
    # tests/test_phase_noise.py derives this cycle: at a quarter of a fine step the error runs
    # through four values whose rms is 0.29836 of the edge move of one fine step a period
    beta, gain = 0.13, -1.3e6
    step = abs(gain) / noise.F_OUT / noise.F_REF
    edges, _ = pn.offset_bins(noise.BAND[0], noise.BAND[1], noise.BINS)
    density = noise.dither_density(beta, gain, edges, fractions=[0.25])
    assert pn.integrated_rms(edges, density) == pytest.approx(0.29836 * step, rel=0.10, abs=0)
