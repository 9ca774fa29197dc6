#!/usr/bin/env python3
import argparse
import subprocess
import sys
from pathlib import Path

# benches/select.py would hide the standard module that subprocess needs
ROOT = Path(__file__).resolve().parents[1]
sys.path[0] = str(ROOT)

import numpy as np  # noqa: E402

from benches import blocks, deck, kick  # noqa: E402
from benches.deck import BenchError, F_REF  # noqa: E402
from model import loop_model  # noqa: E402
from tools.kick_margin import FARTHEST, kick_margin  # noqa: E402
from tools.loop_measure import beta_from_changes  # noqa: E402
from tools.measure_error import MeasureError  # noqa: E402

F_TARGET = 4.0e9
N_WORD = 16.0

# KICK RUN
# Kick zero against tsam by corner from run IJ at the table's codes, so that a handful of points
# lands on both sides of it.
ZERO_GUESS = {"tt": -15e-12, "ss": -17e-12, "ff": -11e-12}
# The zero has landed up to 6 ps from these guesses (the varactor fault at tt), and the lock point
# lies up to about 8 ps off the zero, so the core reaches 50 ps either side of the guess for the
# margin's 36 ps from the lock point. The model steps 8 ps either way from the lock point.
# The last four reach past both unstable zeros (67 ps early and 59 ps late of the zero at tt and
# ss), which the model needs to close its table with the half-period repeat. Folded by half a
# period they land between the core points. In one run the late points landed 7 to 11 ps short of
# their aim at tt (model bench, run ST), so the outermost aims 92 ps late.
AIMS_PS = [-3, 3, -9, 9, -16, 16, -26, 26, -38, 38, -50, 50, -70, 60, -80, 92]
# A side that still falls short of 36 ps from the lock point gets more kicks in a run of their own.
EXTRA_AIMS_PS = [38, 42, 46, 50]
ZERO_FIT = kick.ZERO_FIT
# The four outer kicks and the closing quiet edges go in a second run beside the rest, so that the
# points either side of the zero and the sampler's flip land where one run put them.
SECOND_RUN = 6

# MODEL STEP
MODEL_STEPS = [8e-12, -8e-12]   # the kick is steeper on its early side, so both are averaged
MODEL_PERIODS = 12
STEP_AFTER = 2
BETA_FIT = 8


def log(text):
    print("# " + text, flush=True)


# KICK FROM THE PRESET

def slope_near(errors, kicks, fit):
    """Kick zero and slope within fit of the zero, or over the pair either side of it when too
    few points lie that close."""
    try:
        return kick.zero_and_slope(errors, kicks, fit)
    except MeasureError as error:
        if "fewer than two" not in str(error):
            raise
    zero = kick.zero_crossing(errors, kicks)
    errors = np.asarray(errors, dtype=float)
    kicks = np.asarray(kicks, dtype=float)
    below = np.flatnonzero(errors <= zero)
    above = np.flatnonzero(errors > zero)
    pair = [below[np.argmax(errors[below])], above[np.argmin(errors[above])]]
    slope = (kicks[pair[1]] - kicks[pair[0]]) / (errors[pair[1]] - errors[pair[0]])
    if slope >= 0:
        raise MeasureError("the kick does not restore near its zero")
    return zero, slope


def kick_table(errors, kicks):
    """Kicked points in rising e, as the model takes them."""
    order = np.argsort(errors)
    errors = np.asarray(errors, dtype=float)[order]
    kicks = np.asarray(kicks, dtype=float)[order]
    if np.any(np.diff(errors) <= 0):
        raise MeasureError("two kicked edges landed at the same error")
    return errors, kicks


def measure_kick(env, preset, aims_s, tag="beta_kick", split=False):
    """Kick table at the preset strength, placed from the preset's timing run, in one run or in
    two parallel runs (kick.kick_runs)."""
    start = kick.start_from_preset(preset)
    plan = kick.Plan([(aim, preset.strength, True) for aim in aims_s])
    if not split:
        result, cpu = kick.kick_run(env, preset.band, preset.fine, plan, start, tag=tag, short=True)
    else:
        result, cpus, walls = kick.kick_runs(env, preset.band, preset.fine, plan, start, tag, SECOND_RUN, short=True)
        log("kick runs " + ", ".join(f"{cpu / 60:.2f}" for cpu in cpus) + " CPU minutes, "
            + ", ".join(f"{wall / 60:.2f}" for wall in walls) + " wall minutes")
        cpu = sum(cpus)
    enabled = result["enabled"]
    errors, kicks = kick_table(result["errors"][enabled], result["kicks"][enabled])
    zero, slope = slope_near(errors, kicks, ZERO_FIT)
    flip, gap = kick.decision_flip(result["errors"], result["snaps"], enabled)
    return dict(result, table_errors=errors, table_kicks=kicks, zero=zero, slope=slope, flip=flip, gap=gap,
                cpu=cpu)


def extend_table(env, preset, measured, aims_s):
    """The kick table with the kicks of one more run at aims_s, each run on its own quiet reference."""
    start = kick.start_from_preset(preset)
    plan = kick.Plan([(aim, preset.strength, True) for aim in aims_s])
    extra, cpu = kick.kick_run(env, preset.band, preset.fine, plan, start, tag="beta_extra", short=True)
    print_kick(extra)
    enabled = extra["enabled"]
    errors, kicks = kick_table(np.concatenate([measured["table_errors"], extra["errors"][enabled]]),
                               np.concatenate([measured["table_kicks"], extra["kicks"][enabled]]))
    return dict(measured, table_errors=errors, table_kicks=kicks), cpu


def model_params(preset, measured, vdd):
    return loop_model.Params(
        f_free_hz=preset.f_ring,
        fine0=preset.fine,
        fine_gain_hz=preset.gain,
        kick_offsets_s=list(measured["table_errors"]),
        kick_s=list(measured["table_kicks"]),
        tsam_delay_s=preset.tsam_delay,
        sample_offset_s=measured["flip"],
        band=preset.band,
        strength=preset.strength,
        vdd=vdd,
        n_word=N_WORD,
    )


def model_step_beta(run, params, locked=None):
    """Beta of the model from steps off its lock point with the fine code held, one each way,
    with each step's own beta and the CPU seconds."""
    if locked is None:
        locked = loop_model.lock_error(params)
    offsets = params.kick_offsets_s
    log(f"model lock point {locked * 1e12:+.2f} ps, kicked points from {offsets[0] * 1e12:+.2f} to "
        f"{offsets[-1] * 1e12:+.2f} ps")
    betas, cpu = [], 0.0
    for step in MODEL_STEPS:
        if not offsets[0] <= locked + step <= offsets[-1]:
            log(f"the step to {(locked + step) * 1e12:+.2f} ps leaves the kicked points, where the model reads "
                "the curve folded by half a period")
        result = loop_model.step_run(run / f"model_step_{'late' if step > 0 else 'early'}", params, step,
                                     periods=MODEL_PERIODS, step_after=STEP_AFTER)
        cpu += result["cpu_s"]
        after = np.asarray(result["error"])[STEP_AFTER:STEP_AFTER + BETA_FIT]
        betas.append(beta_from_changes(after))
        log(f"step {step * 1e12:+.0f} ps, errors after it " + " ".join(f"{value * 1e12:.2f}" for value in after)
            + f", beta {betas[-1]:.4f}")
    beta = float(np.mean(betas))
    if not all(0 < value < 1 for value in betas):
        raise BenchError("the model's injection gives beta " + ", ".join(f"{value:.4f}" for value in betas)
                         + ", not a lock")
    return beta, betas, cpu


def print_kick(measured):
    log("code  e_ps  kick_ps  snap")
    for e, k, s, c, on in zip(*(measured[key] for key in ("errors", "kicks", "snaps", "codes", "enabled"))):
        log(f"{c if on else '-':>4} {e * 1e12:7.2f} {k * 1e12:8.3f} {int(s)}")


# BENCH

def set_word(word):
    """Integer word of the run, 16 in sign-off."""
    global F_TARGET, N_WORD
    N_WORD = float(deck.integer_word(word, "beta"))
    F_TARGET = N_WORD * F_REF


def main(env):
    run = env["dir"]
    deck.prepare(run, logic=False)
    figures = {}

    preset = blocks.find_preset(env, F_TARGET, log)
    cpu = preset.cpu
    figures.update(band=preset.band, fine=preset.fine, strength=preset.strength,
                   ring_offset_mhz=(preset.f_ring - F_TARGET) / 1e6, cpu_preset_min=preset.cpu / 60)

    guess = ZERO_GUESS.get(env["corner"], kick.ZERO_GUESS)
    measured = measure_kick(env, preset, [guess + aim * 1e-12 for aim in AIMS_PS], split=True)
    cpu += measured["cpu"]
    print_kick(measured)
    figures.update(beta_transistor=-measured["slope"], kick_zero_ps=measured["zero"] * 1e12,
                   sampler_flip_ps=measured["flip"] * 1e12, sampler_gap_ps=measured["gap"] * 1e12,
                   tsam_skew_ps=(measured["flip"] - measured["zero"]) * 1e12,
                   window_fraction=measured["window"] / measured["period"],
                   pulse_peak_of_vdd=float(np.max(measured["peaks"][measured["enabled"]])) / env["vdd"],
                   cpu_kick_min=measured["cpu"] / 60)

    params = model_params(preset, measured, env["vdd"])
    locked = loop_model.lock_error(params)
    for side in (1, -1):
        errors = measured["table_errors"]
        reach = errors[-1] - locked if side > 0 else locked - errors[0]
        if reach >= FARTHEST:
            continue
        log(f"the table reaches {reach * 1e12:.1f} ps {'late' if side > 0 else 'early'} of the lock point at "
            f"{locked * 1e12:+.2f} ps, more kicks beyond it")
        measured, extra_cpu = extend_table(env, preset, measured, [locked + side * aim * 1e-12 for aim in EXTRA_AIMS_PS])
        cpu += extra_cpu
        params = model_params(preset, measured, env["vdd"])
        locked = loop_model.lock_error(params)
    margin, late, early = kick_margin(measured["table_errors"], measured["table_kicks"], locked)
    figures.update(lock_point_ps=locked * 1e12, kick_margin=margin, kick_margin_late=late,
                   kick_margin_early=early)

    beta, betas, model_cpu = model_step_beta(run, params, locked)
    cpu += model_cpu
    figures.update(model_beta=beta, model_beta_late=betas[0], model_beta_early=betas[1],
                   cpu_model_min=model_cpu / 60, cpu_min=cpu / 60)

    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="beta bench; run by signoff, or at another word outside sign-off")
    parser.add_argument("--word", type=float, help="integer word, outside sign-off")
    parser.add_argument("--corner", default="tt", help="corner of the limits for --word (default tt)")
    args = parser.parse_args()
    try:
        if args.word is None:
            sys.exit(main(deck.environment()))
        set_word(args.word)
        sys.exit(main(deck.standalone_environment(args.corner, ROOT / f"build/beta_word/{args.corner}_{args.word:g}")))
    except (BenchError, MeasureError, subprocess.CalledProcessError, OSError) as error:
        print(f"beta bench failed: {error}", file=sys.stderr)
        sys.exit(1)
