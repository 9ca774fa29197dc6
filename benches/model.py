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

from benches import beta as beta_bench, blocks, deck, kick, noise  # noqa: E402
from benches.deck import BenchError, F_REF, T_REF  # noqa: E402
from model import loop_model  # noqa: E402
from tools.measure_error import MeasureError  # noqa: E402

F_OUT = 16 * F_REF

# KICK RUN
# Alignment leaves tsam within 15.6 ps of a crossing, which lies up to 35 ps late of the kick
# zero, so one point reaches further than the beta bench's on that side.
KICK_AIMS_PS = beta_bench.AIMS_PS + [30]

# RUNS
FRACTIONAL_WORD = 16 + 1 / 64
SPUR_SETTLE = 200            # tracker and injection settle, reference periods
SPUR_RECORD = 256            # a whole number of the word's 64-period pattern
LOCK_WORDS = [14.0, 16 + 1 / 64, 18.0]
LOCK_RUN = 5.05e-6           # a lock flag at the 5 us limit is still seen
SELFTEST_WORD = 16.0
SELFTEST_RUN = 12e-6         # the run stops at test_done
SUPPLY_WORD = 14.0           # an integer word of the cold starts, whose lock time places the steps
SUPPLY_SIZES_MV = [0.25, 0.5, 1.0, 2.0, 3.5]
RELOCK_MV = 7.0
SUPPLY_AFTER_LOCK = 0.2e-6   # lock flag to the relock step
RELOCK_MARGIN = 0.5e-6       # relock time allowed beyond the cold start's lock time
SUPPLY_HOLD = 0.4e-6         # each smaller step and its return


def log(text):
    print("# " + text, flush=True)


def fractional_params(params, word):
    """The fitted model moved to another word by the fine code alone, on the measured fine gain."""
    target = word * F_REF
    fine = int(min(max(round(params.fine0 + (target - params.f_free_hz) / params.fine_gain_hz), 0), 255))
    return replace(params, n_word=word, fine0=fine,
                   f_free_hz=params.f_free_hz + params.fine_gain_hz * (fine - params.fine0))


def supply_steps(env, run, params, lock_time):
    """Supply sensitivity of the ring on transistors, and the model's lock flag through supply steps,
    all in one run from reset at SUPPLY_WORD.

    The run repeats the cold start at that word, whose lock flag came lock_time after reset, so the
    relock step comes a fixed time after the flag. The smaller sizes follow, up and back in rising
    order from the relocked level, once the relock has had the cold start's time and a margin. The
    run stops where the flag first falls among them, because the sizes after it would land in a
    second relock.
    """
    figures = {}
    sens, frequencies, supplies, cpu = blocks.supply_sensitivity(env, params.band, params.fine0)
    log(f"ring at band {params.band} fine {params.fine0}: "
        + ", ".join(f"{f / 1e9:.5f} GHz at {v * 1e3:.2f} mV" for f, v in zip(frequencies, supplies))
        + f", {sens:.3f} % per %, {cpu / 60:.2f} CPU minutes")
    figures["supply_sens_pct_per_pct"] = sens
    params = replace(params, supply_sens=sens)
    vdd = params.vdd

    # plan in mV from vdd, each level held to the next
    relock_at = lock_time + loop_model.RESET_UNTIL + SUPPLY_AFTER_LOCK
    small_from = relock_at + lock_time + RELOCK_MARGIN
    plan = [(relock_at, RELOCK_MV)]
    for index, size in enumerate(SUPPLY_SIZES_MV):
        plan += [(small_from + 2 * index * SUPPLY_HOLD, RELOCK_MV + size),
                 (small_from + (2 * index + 1) * SUPPLY_HOLD, RELOCK_MV)]
    result = loop_model.supply_step_run(
        run / "model_supply", params, SUPPLY_WORD, [(at, mv * 1e-3) for at, mv in plan],
        plan[-1][0] + SUPPLY_HOLD, f"v(flag_lock) < {vdd / 2:.4f} when v(supply_arm) > 0.5", arm_at=small_from)
    cpu += result["cpu_s"]
    log(f"supply run to {result['time'][-1] * 1e6:.3f} us, {result['cpu_s'] / 60:.2f} CPU minutes")
    time, flag = result["time"], result["lock"]
    if time[-1] < result["t_stop"] * (1 - 1e-6) and flag[-1] > vdd / 2:
        raise loop_model.ModelError(f"supply run ended at {time[-1] * 1e6:.3f} us without its stop")
    if np.interp(relock_at, time, flag) < vdd / 2:
        raise loop_model.ModelError(f"the lock flag was down when the relock step came at {relock_at * 1e6:.3f} us, "
                                    f"{lock_time * 1e6:.3f} us after reset in the cold start")

    # each step is read up to the next one or to the end of the run
    relocked = np.interp(small_from, time, flag) > vdd / 2
    steps = []
    level = 0.0
    for index, (at, mv) in enumerate(plan):
        if at >= time[-1] or (index > 0 and not relocked):
            break
        end = plan[index + 1][0] if index + 1 < len(plan) else time[-1]
        steps.append((round(mv - level, 6), time, flag, at, min(end, time[-1])))
        level = mv
    if not relocked:
        log(f"no relock within {(small_from - relock_at) * 1e6:.2f} us of the +{RELOCK_MV:g} mV step, so the "
            "smaller steps were not judged")
    found = loop_model.supply_step_figures(steps, vdd, RELOCK_MV, relock_both=False)
    log("supply steps (mV, flag fell): " + ", ".join(f"{size:+g} {'yes' if fell else 'no'}"
                                                   for size, fell in found["fell"]))
    if relocked:
        figures["supply_step_held_mv"] = found["held_mv"]
        if found["lost_mv"] is None or found["lost_mv"] == RELOCK_MV:
            log(f"no step below {RELOCK_MV:g} mV dropped the lock flag, so supply_step_lost_mv is not printed")
        else:
            figures["supply_step_lost_mv"] = found["lost_mv"]
    if found["relock_s"] is not None:
        figures["supply_relock_us"] = found["relock_s"] * 1e6
    return figures, cpu


def main():
    env = deck.environment()
    run = env["dir"]
    vdd = env["vdd"]
    deck.prepare(run)
    figures = {}
    cpu = 0.0

    # preset codes and the kick curve on the reduced deck
    preset = blocks.find_preset(env, F_OUT, log)
    cpu += preset.cpu
    guess = beta_bench.ZERO_GUESS.get(env["corner"], kick.ZERO_GUESS)
    measured = beta_bench.measure_kick(env, preset, [guess + aim * 1e-12 for aim in KICK_AIMS_PS], tag="model_kick")
    cpu += measured["cpu"]
    beta_bench.print_kick(measured)
    params = beta_bench.model_params(preset, measured, vdd)
    log(f"model: ring {params.f_free_hz / 1e9:.5f} GHz at band {params.band} fine {params.fine0}, "
        f"{params.fine_gain_hz / 1e6:.3f} MHz per code, strength {params.strength}, "
        f"refb to tsam {params.tsam_delay_s * 1e12:.1f} ps, snapshot flip {params.sample_offset_s * 1e12:+.2f} ps")
    figures["cpu_preset_min"] = preset.cpu / 60
    figures["cpu_kick_min"] = measured["cpu"] / 60

    # The model_beta row is judged by the beta bench. This beta sets the injection bandwidth and
    # the noise budget's loop.
    beta, _, beta_cpu = beta_bench.model_step_beta(run, params)
    cpu += beta_cpu
    figures["step_beta"] = beta
    figures["inj_bw_mhz"] = -math.log(1 - beta) * F_REF / (2 * math.pi) / 1e6

    # noise budget at the measured codes, through the loop at this beta
    log("jitter is an estimate from .noise and the impulse sensitivity function, not from a noisy run")
    jitter = noise.budget(env, preset.band, preset.fine, beta, params.fine_gain_hz, log)
    noise_cpu = jitter.pop("cpu_s")
    cpu += noise_cpu
    figures.update(jitter)
    figures["cpu_noise_min"] = noise_cpu / 60

    # fractional lock at 16 + 1/64 with the tracker on
    fractional = fractional_params(params, FRACTIONAL_WORD)
    log(f"fractional word {FRACTIONAL_WORD}: fine {fractional.fine0}, ring {fractional.f_free_hz / 1e9:.5f} GHz")
    spur_run = loop_model.settling_run(run / "model_spur", fractional, 0.0,
                                       periods=SPUR_SETTLE + SPUR_RECORD + 1, track=True)
    cpu += spur_run["cpu_s"]
    figures["cpu_spur_min"] = spur_run["cpu_s"] / 60
    level, offset = loop_model.worst_spur_dbc(spur_run["time"], spur_run["lead"], FRACTIONAL_WORD * F_REF,
                                              spur_run["tsam"][SPUR_SETTLE] - T_REF / 2, SPUR_RECORD)
    errors = spur_run["error"][SPUR_SETTLE:]
    log(f"fractional lock: error {np.min(errors) * 1e12:+.2f} to {np.max(errors) * 1e12:+.2f} ps, "
        f"fine {np.min(spur_run['fine'][SPUR_SETTLE:])} to {np.max(spur_run['fine'][SPUR_SETTLE:])}, "
        f"worst spur at {offset / 1e6:.3f} MHz")
    figures["frac_spur_dbc"] = level

    # band tuning for the sequencer's search, from the preset's stepped bands
    bands = sorted(preset.bands)
    if len(bands) < 2:
        raise BenchError(f"the preset stepped {len(bands)} band, two are needed for the band tuning")
    band_period = (1 / preset.bands[bands[-1]] - 1 / preset.bands[bands[0]]) / (bands[-1] - bands[0])
    log("bands " + ", ".join(f"{band}: {preset.bands[band] / 1e9:.4f} GHz" for band in bands)
        + f" at fine {blocks.FINE_MID}, {band_period * 1e12:.3f} ps of period per band")
    params = replace(params, band_period_s=band_period)

    # cold start from reset at three words, the whole sequencer co-simulated
    lock_times, bandwidths = [], []
    cold_cpu = 0.0
    for word in LOCK_WORDS:
        start = loop_model.cold_start_run(run / f"model_cold_{word:.6f}", params, word, LOCK_RUN)
        cpu += start["cpu_s"]
        cold_cpu += start["cpu_s"]
        raised = [flag for flag in ("cal_fail", "lol") if start["flags"][flag]]
        log(f"cold start at word {word} ({start['cpu_s'] / 60:.2f} CPU minutes): lock after "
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
    figures["cpu_cold_min"] = cold_cpu / 60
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
    figures["cpu_selftest_min"] = test["cpu_s"] / 60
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
    supply_lock = lock_times[LOCK_WORDS.index(SUPPLY_WORD)]
    if supply_lock is None:
        log(f"no lock at word {SUPPLY_WORD} in the cold start, so no supply step was run")
    else:
        try:
            supply, supply_cpu = supply_steps(env, run, params, supply_lock)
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
