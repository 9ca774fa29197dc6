import numpy as np
import pytest

from benches import deck, mismatch
from benches.deck import ROOT, BenchError
from tools.measure_error import MeasureError

CASE = (ROOT / "tests/cases/mismatch_cells.sp").read_text()


def test_devices_of_ring_and_outbuf_only_in_order():
    devices, _ = mismatch.cell_devices(CASE)
    assert devices == [("ring", "nmp0"), ("ring", "nmn0"), ("outbuf", "ndrivep"), ("outbuf", "ndriven")]


def test_offsets_land_on_each_card_before_its_comment():
    devices, ends = mismatch.cell_devices(CASE)
    offsets = dict(zip(devices, [0.01, -0.02, 0.003, -0.004]))
    lines = mismatch.with_offsets(CASE, offsets, ends).split("\n")
    assert "Nmp0 b a vdd vdd pmos_lvt l=40n nfin=60 delvtrand=1.000000e-02 $ 60 fins" in lines
    assert "+ nfin=60 delvtrand=-2.000000e-02 $ continued card" in lines
    assert "Ndriven y a vss vss nmos_lvt l=20n nfin=20 delvtrand=-4.000000e-03" in lines
    assert sum("delvtrand" in line for line in lines) == 4
    assert not any("delvtrand" in line for line in lines if line.startswith("Nbuf"))


def test_every_transistor_of_the_real_cells():
    netlist = "\n".join((ROOT / f"circuits/{cell}.sp").read_text() for cell in ("refbuf", "ring", "outbuf"))
    devices, _ = mismatch.cell_devices(netlist)
    counted = sum(line.startswith("N") for cell in ("ring", "outbuf")
                  for line in (ROOT / f"circuits/{cell}.sp").read_text().splitlines())
    assert len(devices) == counted > 100


def test_continuation_of_another_card_is_not_a_device():
    netlist = CASE.replace("Cb b vss 1f", "Cb b vss\n+ 1f")
    devices, ends = mismatch.cell_devices(netlist)
    assert len(devices) == 4
    assert netlist.split("\n")[ends[("ring", "nmn0")]] == "+ nfin=60 $ continued card"


def test_kit_cell_inside_a_cell_fails():
    netlist = CASE.replace("Cb b vss 1f", "xinv vss vdd a b INVx1_ASAP7_75t_R")
    with pytest.raises(BenchError, match="xinv"):
        mismatch.cell_devices(netlist)


def test_offset_already_set_fails():
    with pytest.raises(BenchError, match="already"):
        mismatch.cell_devices(CASE.replace("nfin=20\n.ends", "nfin=20 delvtrand=0.01\n.ends"))


def test_missing_cell_fails():
    with pytest.raises(BenchError, match="outbuf"):
        mismatch.cell_devices(CASE.replace(".subckt outbuf", ".subckt other"))


def test_seeded_draws_repeat_and_have_the_sigma():
    devices = [("ring", f"n{i}") for i in range(4000)]
    first = mismatch.draw_offsets(devices, 3)
    assert first == mismatch.draw_offsets(devices, 3)
    assert first != mismatch.draw_offsets(devices, 4)
    values = np.array(list(first.values()))
    assert values.std() == pytest.approx(15e-3, rel=0.05)
    assert abs(values.mean()) < 1e-3


def clock_wave(duty, frequency=4e9, vdd=0.7, length=2e-9):
    t = np.arange(0, length, 0.5e-12)
    high = (t * frequency) % 1 < duty
    ring = (t * frequency) % 1 < 0.5
    return {"time": t, "v(clkout)": np.where(high, vdd, 0.0),
            "v(xtop.ph0)": np.where(ring, vdd, 0.0), "v(xtop.ph4)": np.where(ring, 0.0, vdd)}


@pytest.mark.parametrize("duty", [0.47, 0.53])
def test_measure_known_clock(duty):
    figures = mismatch.measure(clock_wave(duty), 0.7)
    assert figures["duty"] == pytest.approx(100 * duty, abs=0.2)
    assert figures["f_ring"] == pytest.approx(4e9, rel=2e-3)
    assert figures["ring_duty"] == pytest.approx(50, abs=0.2)


def test_measure_too_short_fails():
    with pytest.raises(MeasureError, match="whole periods"):
        mismatch.measure(clock_wave(0.5, length=0.8e-9), 0.7)


def test_included_cells_are_read():
    netlist = f'* cells\n.include "{ROOT / "tests/cases/mismatch_cells.sp"}"\n'
    devices, _ = mismatch.cell_devices(deck.inline_includes(netlist))
    assert len(devices) == 4


def test_missing_include_fails():
    with pytest.raises(BenchError, match="not found"):
        deck.inline_includes(".include /nonexistent/nokit.sp")
