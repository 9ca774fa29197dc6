from types import SimpleNamespace

import numpy as np
import pytest

from benches import deck, model
from benches.deck import BenchError
from model import loop_model
from tools.measure_error import MeasureError
from tools.waveform import read_wrdata

VDD = 0.7
PARAMS = SimpleNamespace(vdd=VDD, tsam_delay_s=60e-12)
COLD = ["v(inj_en)", "fine_code", "band_code", "v(flag_lock)", "v(flag_lol)", "v(flag_cal_fail)"]
SUPPLY = ["v(flag_lock)", "v(flag_lol)", "v(vsense)", "band_code", "fine_code", "v(supply_arm)"]


def flag_deck(tmp_path, rise, fall, cold_stop, t_stop):
    """Stand-in for the model run: a lock flag that rises at rise and falls at fall, and held codes."""
    flag = f"0 0 {rise - 5e-12!r} 0 {rise + 5e-12!r} {VDD}"
    if fall is not None:
        flag += f" {fall - 5e-12!r} {VDD} {fall + 5e-12!r} 0"
    lines = ["* lock flag stand-in", f"vflag flag_lock 0 PWL({flag})", "vinj inj_en 0 0", "vlol flag_lol 0 0",
             "vcal flag_cal_fail 0 0"]
    lines += [f"vfine{i} fine{i} 0 {VDD if i == 0 else 0}" for i in range(8)]
    lines += [f"vband{i} band{i} 0 {VDD if i == 1 else 0}" for i in range(5)]
    lines += [f"vsel{k} sel{k} 0 0" for k in range(8)]
    reference = deck.reference(VDD, [1e-9 + index * 4e-9 for index in range(int(t_stop / 4e-9))], t_stop)
    lines += [model.held_source("vsense vsense", VDD, reference).strip(),
              model.held_source("vsupply_arm supply_arm", 0.0, reference).strip(),
              "rsense vsense 0 1k", "rarm supply_arm 0 1k", reference, "rref ref 0 1k"]
    path = tmp_path / "supply.sp"
    path.write_text("\n".join(lines) + "\n" + model.supply_control(VDD, cold_stop, t_stop, COLD, SUPPLY))
    return path


# PLAN

def test_plan_from_the_lock_flag():
    relock_at, small_from, plan = model.supply_plan(2.0e-6)
    assert relock_at == pytest.approx(2.0e-6 + loop_model.RESET_UNTIL + 0.2e-6, abs=0, rel=1e-12)
    assert small_from == pytest.approx(relock_at + 2.0e-6 + 0.5e-6, abs=0, rel=1e-12)
    assert plan[0] == (relock_at, 7.0)
    assert [mv for _, mv in plan[1:5]] == [7.25, 7.0, 7.5, 7.0]
    assert np.diff([at for at, _ in plan[1:]]) == pytest.approx([0.4e-6] * 9, abs=0, rel=1e-9)


def test_sequencer_timing_matches_a_cold_start():
    rises, tsams, t_stop = loop_model.sequencer_timing(PARAMS, 1.0e-6)
    assert len(rises) == 250 and rises[0] == loop_model.FIRST_EDGE
    assert tsams[-1] - rises[-1] == pytest.approx(60e-12, abs=0, rel=1e-9)
    assert t_stop == pytest.approx(1.0e-9 + 249 * 4e-9 + 60e-12 + 0.5e-9 + 40e-12, abs=0, rel=1e-9)


# CONTROL BLOCK ON A STAND-IN

def test_steps_follow_the_lock_flag_and_the_run_stops_among_the_small_sizes(tmp_path):
    rise = 1.0003e-6
    lock_time = rise - loop_model.RESET_UNTIL
    relock_at, small_from, plan = model.supply_plan(lock_time)
    fall = small_from + 0.9e-6                     # during the +0.5 mV step
    path = flag_deck(tmp_path, rise, fall, 2.0e-6, 6e-6)
    cold, _ = deck.ngspice(path, tmp_path / "supply.log", 0.0, tmp_path / "cold.txt")

    # the cold record stops at the flag, the supply record where it falls after arming
    assert cold["time"][-1] == pytest.approx(rise, abs=6e-12)
    assert cold["fine_code"][-1] == pytest.approx(1) and cold["band_code"][-1] == pytest.approx(2)
    supply = read_wrdata(tmp_path / "supply.txt")
    assert supply["time"][-1] == pytest.approx(fall, abs=6e-12)
    record = model.supply_record(tmp_path / "supply.txt", PARAMS, lock_time)
    assert np.interp(relock_at - 1e-9, record["time"], record["supply"]) == pytest.approx(VDD, abs=1e-9)
    assert np.interp(relock_at + 1e-9, record["time"], record["supply"]) == pytest.approx(VDD + 7e-3, abs=1e-9)
    assert np.interp(plan[3][0] + 1e-9, record["time"], record["supply"]) == pytest.approx(VDD + 7.5e-3, abs=1e-9)
    # a corner of the steps is a time point of the run
    assert np.min(np.abs(supply["time"] - small_from)) < 1e-15


@pytest.mark.parametrize("shift", [4e-9, -4e-9])
def test_steps_planned_for_another_lock_fail(tmp_path, shift):
    rise = 1.0003e-6
    path = flag_deck(tmp_path, rise, rise + 2.5e-6, 2.0e-6, 6e-6)
    deck.ngspice(path, tmp_path / "supply.log", 0.0, tmp_path / "cold.txt")
    with pytest.raises(loop_model.ModelError, match="not the planned"):
        model.supply_record(tmp_path / "supply.txt", PARAMS, rise - loop_model.RESET_UNTIL + shift)


def test_no_lock_stops_at_the_cold_start_length_without_steps(tmp_path):
    path = flag_deck(tmp_path, 3.0e-6, None, 2.0e-6, 6e-6)
    cold, _ = deck.ngspice(path, tmp_path / "supply.log", 0.0, tmp_path / "cold.txt")
    assert 2.0e-6 < cold["time"][-1] < 2.0e-6 + 60e-12
    assert not (tmp_path / "supply.txt").exists()


def test_a_missing_supply_record_fails(tmp_path):
    with pytest.raises((BenchError, MeasureError)):
        model.supply_record(tmp_path / "supply.txt", PARAMS, 1e-6)


def test_held_source_takes_the_reference_corners():
    reference = deck.reference(VDD, [1e-9, 5e-9], 8e-9)
    held = model.held_source("vsense vsense", VDD, reference)
    times = reference.split("PWL(")[1].split(")")[0].split()[::2]
    assert held.split("PWL(")[1].split(")")[0].split() == [word for time in times for word in (time, "0.7")]


def test_held_source_without_a_reference_fails():
    with pytest.raises(BenchError, match="no reference source"):
        model.held_source("vsense vsense", VDD, "* REFERENCE\nvclock clock 0 1\n")
