#!/usr/bin/env python3
import argparse
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import blocks, deck  # noqa: E402
from benches.deck import BenchError, T_REF  # noqa: E402
from benches.kick import kick_at, zero_crossing  # noqa: E402
from benches.loop import (F_OUT, N_INT, T_OUT, WINDOW, first_injection_edge, logic_args,  # noqa: E402
                          loop_errors, output_figures, reference_edges, transistor_run, write_phase)
from tools.loop_measure import beta_from_changes, count_errors, counts_per_period, mean_slope  # noqa: E402
from tools.measure_error import MeasureError  # noqa: E402

# RUN
START = 30e-12              # first injection, from the kick zero on the early side
# From 30 ps the error falls at the saturated kick of 1 to 2 ps a period until it reaches the
# linear part of the curve, about 10 ps from the zero, which takes 10 to 20 periods. From there
# it falls by (1 - beta) a period, 10 ps to 0.5 ps in 28 periods at beta = 0.10. That is 48
# periods at the slowest, so the last ten of 60 see the lock point. The settling that the
# bench's own kick curve and ring offset predict is printed before the run.
PERIODS = 60
CORRECTIONS = 5
PILOT_AFTER = 0.5e-9        # pilot run ends this long after the first injection edge

# VERDICT
LOCK_ERROR_MAX = 5e-12      # lock row
DRIFT_MAX = 0.1e-12         # lock_held row, ps a period

# KICK CURVE
# Dense from -22 to -6 ps, where the kick zero lay at every corner so far, and out to +30 ps so
# that the start is read from the curve itself. The outer points reach past both unstable zeros,
# as the loop model's table does.
KICK_OFFSETS = [x * 1e-12 for x in (-95, -80, -55, -30, -22, -18, -14, -10, -6, 0, 10, 20, 30, 45, 60, 72)]
ZERO_FIT = 6e-12            # slope fitted this far either side of the zero
LINEAR = 8e-12              # run's beta from errors this close to the zero
BETA_POINTS = 8
SETTLED = 1e-12             # predicted settling, within this of the final error
PREDICTED = 200             # periods of the prediction, so that its end is the lock point


def log(text):
    print("# " + text, flush=True)


def report(name, value):
    if isinstance(value, float):
        print(f"{name} = {value:.4f}", flush=True)
    else:
        print(f"{name} = {value}", flush=True)


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# KICK CURVE

def kick_zero(offsets, kicks, fit=ZERO_FIT):
    """Kick zero (e) and slope, from the points within fit of the only sign change, or from the
    two points either side of it when fewer lie that close."""
    offsets = np.asarray(offsets, dtype=float)
    kicks = np.asarray(kicks, dtype=float)
    if offsets.size != kicks.size or offsets.size < 2:
        raise MeasureError(f"{offsets.size} offsets and {kicks.size} kicks")
    guess = zero_crossing(offsets, kicks)
    near = np.abs(offsets - guess) <= fit
    if near.sum() < 2:
        order = np.argsort(offsets)
        index = int(np.searchsorted(offsets[order], guess))
        near = np.isin(np.arange(offsets.size), order[index - 1:index + 1])
    slope, intercept = np.polyfit(offsets[near], kicks[near], 1)
    if slope >= 0:
        raise MeasureError("the kick does not restore near its zero")
    return -intercept / slope, slope


def predicted_errors(offsets, kicks, start, drift, periods):
    """Error at each injection when every injection adds the kick at its error and the ring drifts
    by drift a period. Beyond the measured offsets the kick is held at its end value."""
    order = np.argsort(offsets)
    offsets = np.asarray(offsets, dtype=float)[order]
    kicks = np.asarray(kicks, dtype=float)[order]
    errors = [start]
    for _ in range(periods - 1):
        errors.append(errors[-1] + float(np.interp(errors[-1], offsets, kicks)) + drift)
    return np.array(errors)


def settle_period(errors, within=SETTLED):
    """First index from which every error stays within of the last one; the length when none does."""
    errors = np.asarray(errors, dtype=float)
    if errors.size == 0:
        raise MeasureError("no errors to settle")
    outside = np.flatnonzero(np.abs(errors - errors[-1]) > within)
    return int(outside[-1] + 1) if outside.size else 0


# RUN MEASUREMENTS

def correction_signs(errors, zero, count=CORRECTIONS):
    """Sign of each of the first count changes of the error, and how many do not point at the zero."""
    errors = np.asarray(errors, dtype=float)
    if errors.size < count + 1:
        raise MeasureError(f"{errors.size} errors given, {count + 1} are needed")
    changes = np.sign(np.diff(errors[:count + 1]))
    toward = -np.sign(errors[:count] - zero)
    wrong = int(np.count_nonzero((changes != toward) | (changes == 0)))
    return changes.astype(int), wrong


def beta_near_zero(errors, zero, linear=LINEAR, points=BETA_POINTS):
    """beta from successive changes over the first points consecutive errors within linear of the zero."""
    errors = np.asarray(errors, dtype=float)
    inside = np.abs(errors - zero) <= linear
    if not inside.any():
        raise MeasureError(f"no error within {linear * 1e12:.0f} ps of the kick zero")
    first = int(np.argmax(inside))
    length = 0
    while length < points and first + length < errors.size and inside[first + length]:
        length += 1
    return beta_from_changes(errors[first:first + length])


def fine_code(wave, vdd, time):
    """The fine code on the IP's code lines at time."""
    index = min(int(np.searchsorted(wave["time"], time)), wave["time"].size - 1)
    return sum((int(wave[f"v(xtop.fine{i})"][index] > vdd / 2) << i) for i in range(8))


# BENCH

def main(corner, periods):
    env = deck.standalone_environment(corner, ROOT / "build/loop_full" / corner)
    run = env["dir"]
    vdd = env["vdd"]
    deck.prepare(run)

    # preset codes, confirmed on the run's own deck after the ring's start
    preset = blocks.find_preset(env, F_OUT, log, logic=lambda band, fine, strength: logic_args(
        band, fine, strength, False), settle_periods=blocks.LOOP_SETTLE_PERIODS)
    drift = T_REF * (1 - F_OUT / preset.f_ring)
    report("band", preset.band)
    report("fine", preset.fine)
    report("strength", preset.strength)
    report("ring_offset_mhz", (preset.f_ring - F_OUT) / 1e6)
    report("cpu_preset_min", preset.cpu / 60)

    # kick curve at the preset
    before = children_cpu()
    kicks, _, flip = kick_at(env, preset.band, preset.fine, preset.strength, KICK_OFFSETS)
    cpu_kick = children_cpu() - before
    for offset, kick in zip(KICK_OFFSETS, kicks):
        log(f"kick at {offset * 1e12:+.0f} ps: {kick * 1e12:+.3f} ps")
    zero, slope = kick_zero(KICK_OFFSETS, kicks)
    start = zero + START
    report("kick_zero_ps", zero * 1e12)
    report("snapshot_flip_ps", flip * 1e12)
    report("tsam_skew_ps", (flip - zero) * 1e12)
    report("beta", -slope)
    report("cpu_kick_min", cpu_kick / 60)
    if start > max(KICK_OFFSETS):
        raise BenchError(f"the start at {start * 1e12:.1f} ps lies beyond the measured kick curve")
    kick_start = float(np.interp(start, KICK_OFFSETS, kicks))
    report("kick_at_start_ps", kick_start * 1e12)
    if kick_start >= 0:
        raise BenchError(f"the kick at the start ({kick_start * 1e12:+.3f} ps) does not pull toward the zero")
    predicted = predicted_errors(KICK_OFFSETS, kicks, start, drift, PREDICTED)
    report("predicted_settle_periods", settle_period(predicted))
    report("predicted_lock_ps", (predicted[-1] - zero) * 1e12)

    # pilot of the same deck up to the first injection
    # The preset's timing run holds injection off, and its start differed from the whole deck's
    # by 15 ps at tt when it took static codes. A short run of the whole deck measures the start,
    # and the edges are moved by what it missed.
    first = first_injection_edge(preset.ring, preset.tsam_delay, start)
    pilot_stop = first + PILOT_AFTER
    wave, cpu_pilot = transistor_run(env, preset.band, preset.fine, preset.strength,
                                     reference_edges(first, 0, 0.0), pilot_stop, track=True, name="pilot")
    _, _, pilot_error, _ = loop_errors(wave, vdd)
    if pilot_error.size != 1:
        raise BenchError(f"the pilot run gave {pilot_error.size} injections, not one")
    report("pilot_start_error_ps", (pilot_error[0] - zero) * 1e12)
    report("cpu_pilot_min", cpu_pilot / 60)
    first += start - pilot_error[0]

    # whole transistor loop, tracker on
    edges = reference_edges(first, periods - 1, 0.0)
    t_stop = first + (periods - 1) * T_REF + T_REF / 2
    log(f"first injection edge {first * 1e9:.4f} ns, e placed at {start * 1e12:.2f} ps, "
        f"{periods} periods to {t_stop * 1e9:.2f} ns")
    wave, cpu_run = transistor_run(env, preset.band, preset.fine, preset.strength, edges, t_stop,
                                   track=True, name="loop_full")
    report("cpu_run_min", cpu_run / 60)
    report("cpu_s_per_ns", cpu_run / (t_stop * 1e9))
    report("cpu_min", (preset.cpu + cpu_kick + cpu_pilot + cpu_run) / 60)

    t_enable, tsam, error, ring = loop_errors(wave, vdd)
    write_phase(run / "loop_phase.csv", tsam, error)
    log("error against the kick zero (ps): " + " ".join(f"{(e - zero) * 1e12:.2f}" for e in error))
    if error.size != periods:
        raise BenchError(f"the run gave {error.size} injections of {periods}")
    counts = counts_per_period(tsam, ring, T_OUT)
    report("counts", " ".join(str(count) for count in counts))
    report("count_errors", count_errors(counts, N_INT))
    report("start_error_ps", (error[0] - zero) * 1e12)
    signs, wrong = correction_signs(error, zero)
    report("correction_signs", " ".join("+" if sign > 0 else "-" if sign < 0 else "0" for sign in signs))
    report("wrong_corrections", wrong)
    last = min(WINDOW, error.size)
    report("settled_error_ps", float(np.mean(error[-last:]) - zero) * 1e12)
    drift_ps = mean_slope(error * 1e12, last)
    report("drift_last_ten_ps", drift_ps)
    report("fine_first", fine_code(wave, vdd, tsam[0]))
    report("fine_last", fine_code(wave, vdd, tsam[-1]))
    outputs = output_figures(wave, vdd, t_enable, t_stop)
    for name, value in outputs.items():
        report(name, value)
    try:
        report("beta_run", beta_near_zero(error, zero))
    except MeasureError as error_beta:
        report("beta_run", f"none, {error_beta}")

    # verdict
    misses = []
    if count_errors(counts, N_INT):
        misses.append("count error")
    if wrong:
        misses.append("wrong correction")
    if outputs["lock_error_ps"] > LOCK_ERROR_MAX * 1e12:
        misses.append("lock error")
    if abs(drift_ps) > DRIFT_MAX * 1e12:
        misses.append("drift")
    print("loop_full: " + ("settled" if not misses else "not settled: " + ", ".join(misses)), flush=True)
    return 1 if misses else 0


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="whole transistor loop with the tracker on, outside sign-off")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--periods", type=int, default=PERIODS, help="reference periods from the first injection")
    args = parser.parse_args()
    try:
        status = main(args.corner, args.periods)
    except (BenchError, MeasureError, subprocess.CalledProcessError, OSError) as error:
        print(f"loop_full: error: {error}", file=sys.stderr)
        sys.exit(1)
    sys.exit(status)
