#!/usr/bin/env python3
import sys
from pathlib import Path

# A script's own folder comes first on the path, where benches/select.py would hide the
# standard module that subprocess needs, so the project root takes its place.
ROOT = Path(__file__).resolve().parents[1]
sys.path[0] = str(ROOT)

import math  # noqa: E402
import subprocess  # noqa: E402
from dataclasses import replace  # noqa: E402

import numpy as np  # noqa: E402

from benches import blocks, deck, loop, noise  # noqa: E402
from benches.deck import BenchError, F_REF, T_REF  # noqa: E402
from model import loop_model  # noqa: E402
from tools.loop_measure import beta_from_changes  # noqa: E402
from tools.measure_error import MeasureError  # noqa: E402

# RUNS
BETA_STEP = 8e-12            # start error from the lock point, integer mode, fine code held
BETA_PERIODS = 12
BETA_FIT = 8                 # errors used for beta, before the drift offset dominates
FRACTIONAL_WORD = 16 + 1 / 64
SPUR_SETTLE = 200            # tracker and injection settle, reference periods
SPUR_RECORD = 256            # a whole number of the word's 64-period pattern
BAND_SEGMENT = 1.45e-9
BAND_SPAN = 5                # band tuning from the bands this far either side of the anchor
LOCK_WORDS = [14.0, 16 + 1 / 64, 18.0]
LOCK_RUN = 5.05e-6           # a lock flag at the 5 us limit is still seen
SELFTEST_WORD = 16.0
SELFTEST_RUN = 12e-6         # the run stops at test_done
SUPPLY_WORD = 16.0
SUPPLY_SIZES_MV = [0.25, 0.5, 1.0, 2.0, 3.5, 7.0]
RELOCK_MV = 7.0
SUPPLY_AFTER_LOCK = 0.2e-6   # lock flag to the first step
SUPPLY_HOLD = 0.4e-6         # each smaller step and its return
RELOCK_RUN = 5.1e-6          # a relock at the 5 us limit of the lock time is still seen
RELOCK_ARM = 0.5e-6          # the run stops at a relock from this long after the last step


def log(text):
    print("# " + text, flush=True)


def fractional_params(params, word):
    """The fitted model moved to another word by the fine code alone, on the measured fine gain."""
    target = word * F_REF
    fine = int(min(max(round(params.fine0 + (target - params.f_free_hz) / params.fine_gain_hz), 0), 255))
    return replace(params, n_word=word, fine0=fine,
                   f_free_hz=params.f_free_hz + params.fine_gain_hz * (fine - params.fine0))


def supply_steps(env, run, params):
    """Supply sensitivity of the ring on transistors, and the model's lock flag through supply steps.

    Every step comes a fixed time after a lock flag, so a cold start to lock at the word gives that
    time first, and the same cold start leads each run of steps. The smaller sizes go up and back in
    rising order, and their run stops where the flag first falls, because the sizes after it would
    land in the relock. The relock step goes up, and back after one relock time.
    """
    figures = {}
    sens, frequencies, supplies, cpu = blocks.supply_sensitivity(env, params.band, params.fine0)
    log(f"ring at band {params.band} fine {params.fine0}: "
        + ", ".join(f"{f / 1e9:.5f} GHz at {v * 1e3:.2f} mV" for f, v in zip(frequencies, supplies))
        + f", {sens:.3f} % per %")
    figures["supply_sens_pct_per_pct"] = sens
    params = replace(params, supply_sens=sens)
    vdd = params.vdd

    start = loop_model.cold_start_run(run / "model_supply_lock", params, SUPPLY_WORD, LOCK_RUN)
    cpu += start["cpu_s"]
    if start["lock_time_s"] is None:
        log(f"no lock flag within {LOCK_RUN * 1e6:.2f} us at word {SUPPLY_WORD}, so no supply step was run")
        return figures, cpu
    first = start["lock_time_s"] + loop_model.RESET_UNTIL + SUPPLY_AFTER_LOCK

    # plans in mV from vdd, each level held to the next
    smaller = [size for size in SUPPLY_SIZES_MV if size != RELOCK_MV]
    small_plan = []
    for index, size in enumerate(smaller):
        small_plan += [(first + 2 * index * SUPPLY_HOLD, size), (first + (2 * index + 1) * SUPPLY_HOLD, 0.0)]
    relock_back = first + RELOCK_RUN
    relock_plan = [(first, RELOCK_MV), (relock_back, 0.0)]

    small_run = loop_model.supply_step_run(
        run / "model_supply_small", params, SUPPLY_WORD, [(at, mv * 1e-3) for at, mv in small_plan],
        small_plan[-1][0] + SUPPLY_HOLD, f"v(flag_lock) < {vdd / 2:.4f} when v(supply_arm) > 0.5", arm_at=first)
    cpu += small_run["cpu_s"]
    relock_run = loop_model.supply_step_run(
        run / "model_supply_relock", params, SUPPLY_WORD, [(at, mv * 1e-3) for at, mv in relock_plan],
        relock_back + RELOCK_RUN, f"v(flag_lock) > {vdd / 2:.4f} when v(supply_arm) > 0.5",
        arm_at=relock_back + RELOCK_ARM)
    cpu += relock_run["cpu_s"]

    # a run that ended early must have ended on its stop condition
    for name, result, stop_high in (("smaller steps", small_run, False), ("relock", relock_run, True)):
        if result["time"][-1] < result["t_stop"] * (1 - 1e-6) and (result["lock"][-1] > vdd / 2) != stop_high:
            raise loop_model.ModelError(f"{name} run ended at {result['time'][-1] * 1e6:.3f} us without its stop")

    # each step is read up to the next one or to the end of its run
    steps = []
    for result, plan in ((small_run, small_plan), (relock_run, relock_plan)):
        time, flag = result["time"], result["lock"]
        level = 0.0
        for index, (at, mv) in enumerate(plan):
            if at >= time[-1]:
                break
            end = plan[index + 1][0] if index + 1 < len(plan) else time[-1]
            steps.append((round(mv - level, 6), time, flag, at, min(end, time[-1])))
            level = mv
    back_up = np.interp(relock_back, relock_run["time"], relock_run["lock"]) > vdd / 2
    if not back_up:
        log(f"no relock within {RELOCK_RUN * 1e6:.1f} us of the +{RELOCK_MV:g} mV step, so the step back "
            "was not judged and supply_relock_us is not printed")
        steps = steps[:-1]
    found = loop_model.supply_step_figures(steps, vdd, RELOCK_MV if back_up else None)
    log("supply steps (mV, flag fell): " + ", ".join(f"{size:+g} {'yes' if fell else 'no'}"
                                                   for size, fell in found["fell"]))
    if not any(fell for size, fell in found["fell"] if abs(size) == RELOCK_MV):
        log(f"the {RELOCK_MV:g} mV steps did not drop the lock flag")
    figures["supply_step_held_mv"] = found["held_mv"]
    if found["lost_mv"] is None:
        log("no step size dropped the lock flag, so supply_step_lost_mv is not printed")
    else:
        figures["supply_step_lost_mv"] = found["lost_mv"]
    if found["relock_s"] is not None:
        figures["supply_relock_us"] = found["relock_s"] * 1e6
    elif back_up:
        log(f"the flag did not rise again after the -{RELOCK_MV:g} mV step, so supply_relock_us is not printed")
    return figures, cpu


def main():
    env = deck.environment()
    run = env["dir"]
    vdd = env["vdd"]
    deck.prepare(run)
    figures = {}
    cpu = 0.0

    # block measurements on the reduced deck
    measured = loop.measure_blocks(env)
    cpu += measured["cpu"]
    params = loop.model_params(measured, vdd)
    log(f"model: ring {params.f_free_hz / 1e9:.5f} GHz at band {params.band} fine {params.fine0}, "
        f"{params.fine_gain_hz / 1e6:.3f} MHz per code, strength {params.strength}, "
        f"refb to tsam {params.tsam_delay_s * 1e12:.1f} ps")

    # injection response near the lock point, integer mode with the fine code held
    # The kick's zero need not sit on tsam, so the step is taken from where the kick
    # holds the drift and not from zero error.
    locked = loop_model.lock_error(params)
    log(f"model lock point {locked * 1e12:+.2f} ps, step response from {(locked + BETA_STEP) * 1e12:+.2f} ps")
    response = loop_model.settling_run(run / "model_beta", params, locked + BETA_STEP, periods=BETA_PERIODS,
                                       track=False)
    cpu += response["cpu_s"]
    beta = beta_from_changes(response["error"][:BETA_FIT])
    if not 0 < beta < 1:
        raise BenchError(f"the model's injection gives beta = {beta:.4f}, not a lock")
    figures["beta"] = beta
    figures["inj_bw_mhz"] = -math.log(1 - beta) * F_REF / (2 * math.pi) / 1e6

    # noise budget at the measured codes, through the loop at this beta
    log("jitter is an estimate from .noise and the impulse sensitivity function, not from a noisy run")
    jitter = noise.budget(env, measured["band"], measured["fine"], beta, params.fine_gain_hz, log)
    cpu += jitter.pop("cpu_s")
    figures.update(jitter)

    # fractional lock at 16 + 1/64 with the tracker on
    fractional = fractional_params(params, FRACTIONAL_WORD)
    log(f"fractional word {FRACTIONAL_WORD}: fine {fractional.fine0}, ring {fractional.f_free_hz / 1e9:.5f} GHz")
    spur_run = loop_model.settling_run(run / "model_spur", fractional, 0.0,
                                       periods=SPUR_SETTLE + SPUR_RECORD + 1, track=True)
    cpu += spur_run["cpu_s"]
    level, offset = loop_model.worst_spur_dbc(spur_run["time"], spur_run["lead"], FRACTIONAL_WORD * F_REF,
                                              spur_run["tsam"][SPUR_SETTLE] - T_REF / 2, SPUR_RECORD)
    errors = spur_run["error"][SPUR_SETTLE:]
    log(f"fractional lock: error {np.min(errors) * 1e12:+.2f} to {np.max(errors) * 1e12:+.2f} ps, "
        f"fine {np.min(spur_run['fine'][SPUR_SETTLE:])} to {np.max(spur_run['fine'][SPUR_SETTLE:])}, "
        f"worst spur at {offset / 1e6:.3f} MHz")
    figures["frac_spur_dbc"] = level

    # band tuning for the sequencer's search
    bands = sorted({max(params.band - BAND_SPAN, 0), min(params.band + BAND_SPAN, 31)})
    # the slow band runs near 2.9 GHz at ss, so its segment holds longer than the 4 GHz default
    values, band_cpu = blocks.stepped_frequencies(env, [(band, blocks.FINE_MID) for band in bands], "model_bands",
                                                  segment=BAND_SEGMENT)
    cpu += band_cpu
    band_period = (1 / values[-1] - 1 / values[0]) / (bands[-1] - bands[0])
    log("bands " + ", ".join(f"{band}: {value / 1e9:.4f} GHz" for band, value in zip(bands, values))
        + f" at fine {blocks.FINE_MID}, {band_period * 1e12:.3f} ps of period per band")
    params = replace(params, band_period_s=band_period)

    # cold start from reset at three words, the whole sequencer co-simulated
    lock_times, bandwidths = [], []
    for word in LOCK_WORDS:
        start = loop_model.cold_start_run(run / f"model_cold_{word:.6f}", params, word, LOCK_RUN)
        cpu += start["cpu_s"]
        raised = [flag for flag in ("cal_fail", "lol") if start["flags"][flag]]
        log(f"cold start at word {word}: lock after "
            + (f"{start['lock_time_s'] * 1e6:.3f} us" if start["lock_time_s"] is not None else "none")
            + f", band {start['band']} fine {start['fine']}"
            + (", flags " + " ".join(raised) if raised else ""))
        lock_times.append(start["lock_time_s"])
        times, codes = loop_model.fll_codes(start)
        try:
            bandwidths.append(loop_model.settling_bandwidth_mhz(times, codes))
            log(f"FLL at word {word}: fine " + " ".join(str(code) for code in codes)
                + f", {bandwidths[-1]:.3f} MHz")
        except loop_model.ModelError as error:
            log(f"FLL at word {word}: no bandwidth ({error})")
            bandwidths.append(None)
    if all(time is not None for time in lock_times):
        figures["lock_time_us"] = max(lock_times) * 1e6
    else:
        log(f"no lock flag within {LOCK_RUN * 1e6:.2f} us at every word, so lock_time_us is not printed")
    # A word whose FLL ends only a few codes from mid-scale leaves too few codes for a fit, so
    # the figure is the worst of the words that settled far enough, and at least two must.
    fitted = [bandwidth for bandwidth in bandwidths if bandwidth is not None]
    figures["fll_fits"] = len(fitted)
    if len(fitted) >= 2:
        figures["fll_bw_mhz"] = max(fitted)
    else:
        log(f"only {len(fitted)} of {len(bandwidths)} words gave an FLL bandwidth, so fll_bw_mhz is not printed")

    # self-test from reset, each item shown by its own status flag
    test = loop_model.self_test_run(run / "model_selftest", params, SELFTEST_WORD, SELFTEST_RUN)
    cpu += test["cpu_s"]
    seen, later = test["seen"], test["seen_after_lock"]
    items = {
        "calibration": test["band_moved"] and not seen["cal_fail"],
        "lock": seen["lock"],
        "frequency monitor": later["freq_err"],
        "loss of lock": later["lol"],
        "loss of reference": later["lor"],
    }
    log("self-test items seen: " + ", ".join(name for name, shown in items.items() if shown))
    if test["done_time_s"] is None:
        log(f"self-test gave no test_done within {SELFTEST_RUN * 1e6:.1f} us, so its figures are not printed")
    else:
        log(f"self-test done after {test['done_time_s'] * 1e6:.3f} us, test_pass {int(test['passed'])}")
        figures["selftest_items"] = sum(items.values())
        # a failed self-test counts each item whose flag never showed, and at least one
        figures["selftest_failures"] = 0 if test["passed"] else max(1, len(items) - sum(items.values()))

    # supply steps in lock, integer mode
    try:
        supply, supply_cpu = supply_steps(env, run, params)
        cpu += supply_cpu
        figures.update(supply)
        figures["cpu_supply_min"] = supply_cpu / 60
    except (BenchError, MeasureError) as error:
        log(f"supply steps failed, so their figures are not printed: {error}")

    # The 16 + 2^-16 pattern and the reference return are not run by this bench yet, so it
    # prints no figure for them.
    log("not run: 16 + 2^-16 pattern, reference return")

    figures["cpu_min"] = cpu / 60
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError, subprocess.CalledProcessError, OSError, ImportError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
