#!/usr/bin/env python3
import sys
from pathlib import Path

# A script's own folder comes first on the path, where benches/select.py would hide the
# standard module that subprocess needs, so the project root takes its place.
ROOT = Path(__file__).resolve().parents[1]
sys.path[0] = str(ROOT)

import argparse  # noqa: E402
import itertools  # noqa: E402
import math  # noqa: E402
import queue  # noqa: E402
import re  # noqa: E402
import subprocess  # noqa: E402
import threading  # noqa: E402
import time  # noqa: E402
from concurrent.futures import Future  # noqa: E402
from dataclasses import replace  # noqa: E402

import numpy as np  # noqa: E402

from benches import beta as beta_bench, blocks, deck, kick, noise  # noqa: E402
from benches.deck import BenchError, F_REF, T_REF  # noqa: E402
from model import loop_model  # noqa: E402
from tools.measure_error import MeasureError  # noqa: E402
from tools.waveform import read_wrdata  # noqa: E402

F_OUT = 16 * F_REF

# KICK RUN
# Alignment leaves tsam within 15.6 ps of a crossing, which lies up to 35 ps late of the kick
# zero, so one point reaches further than the beta bench's on that side. The model moves the
# table to each word with the ring period, so the cold starts at words 14 and 18 need no reach
# beyond the quarter period at word 16 (runs CI16 and CI17 failed without that move).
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

# CROSSING STARTS, OUTSIDE SIGN-OFF
START_PERIODS = 1250         # 5 us, the lock-time limit
SETTLED_WITHIN = 10e-12      # error from a crossing's kick zero that counts as held there
SIDE_SHORTEST = 10           # periods on one crossing's side over which the tracker is read

# POOL
NGSPICE_AT_ONCE = 3
# Queue order of the runs, lowest first. The supply run, with the cold start at its word, is the
# longest, so it goes ahead of everything else once it can start.
PRIORITY = {"supply": 0, "kick": 1, "supply sensitivity": 2, "noise": 3, "self-test": 4, "cold start": 5,
            "beta": 6, "spur": 7}


def log(text):
    print("# " + text, flush=True)


# RUN POOL

class PartOutput:
    """Standard output that keeps the lines of each part of the bench apart while the parts run
    side by side, so that they can be printed one part after another."""

    def __init__(self, stream):
        self.stream = stream
        self.local = threading.local()

    def attach(self, lines):
        self.local.lines = lines

    def lines(self):
        return getattr(self.local, "lines", None)

    def write(self, text):
        lines = self.lines()
        if lines is None:
            return self.stream.write(text)
        lines.append(text)
        return len(text)

    def flush(self):
        self.stream.flush()


class Pool:
    """Worker threads that run at most `workers` jobs at once, in priority order and then in the
    order submitted. A job runs its ngspice processes one after another, and what it prints goes
    to the lines of the part that submitted it."""

    def __init__(self, workers, output):
        self.output = output
        self.jobs = queue.PriorityQueue()
        self.order = itertools.count()
        self.closed = False
        self.threads = [threading.Thread(target=self._work, daemon=True) for _ in range(workers)]
        for thread in self.threads:
            thread.start()

    def submit(self, priority, function, *args, **keywords):
        future = Future()
        if self.closed:
            future.set_exception(BenchError("a run was submitted after the pool was closed"))
            return future
        self.jobs.put((priority, next(self.order), future, (function, args, keywords, self.output.lines())))
        return future

    def _work(self):
        while True:
            _, _, future, job = self.jobs.get()
            if future is None:
                return
            if not future.set_running_or_notify_cancel():
                continue
            function, args, keywords, lines = job
            self.output.attach(lines)
            try:
                future.set_result(function(*args, **keywords))
            except BaseException as error:
                future.set_exception(error)
            finally:
                self.output.attach(None)

    def close(self):
        """Cancels the jobs still queued and waits for the running ones to end."""
        self.closed = True
        while True:
            try:
                _, _, future, _ = self.jobs.get_nowait()
            except queue.Empty:
                break
            if future is not None:
                future.cancel()
        for _ in self.threads:
            self.jobs.put((math.inf, next(self.order), None, None))
        for thread in self.threads:
            thread.join()


class Part:
    """One part of the bench on its own thread, its printed lines held until the part's turn."""

    def __init__(self, output, function, *args):
        self.lines = []
        self.future = Future()
        self.thread = threading.Thread(target=self._run, args=(output, function, args), daemon=True)
        self.thread.start()

    def _run(self, output, function, args):
        output.attach(self.lines)
        try:
            self.future.set_result(function(*args))
        except BaseException as error:
            self.future.set_exception(error)

    def result(self):
        return self.future.result()


def fractional_params(params, word):
    """The fitted model moved to another word by the fine code alone, on the measured fine gain."""
    target = word * F_REF
    fine = int(min(max(round(params.fine0 + (target - params.f_free_hz) / params.fine_gain_hz), 0), 255))
    return replace(params, n_word=word, fine0=fine,
                   f_free_hz=params.f_free_hz + params.fine_gain_hz * (fine - params.fine0))


# SUPPLY STEPS
# The cold start at the supply word runs on into the supply steps, so that the steps start from
# the lock that the cold start reached and no second cold start is run. The steps are placed a
# fixed time after its lock flag. The smaller sizes follow, up and back in rising order from the
# relocked level, once the relock has had the cold start's time and a margin. The run stops where
# the flag first falls among them, because the sizes after it would land in a second relock.

def supply_plan(lock_time):
    """Relock step, start of the smaller steps, and (time, mV from vdd) of every level, each held
    to the next, for a lock flag lock_time after reset."""
    relock_at = lock_time + loop_model.RESET_UNTIL + SUPPLY_AFTER_LOCK
    small_from = relock_at + lock_time + RELOCK_MARGIN
    plan = [(relock_at, RELOCK_MV)]
    for index, size in enumerate(SUPPLY_SIZES_MV):
        plan += [(small_from + 2 * index * SUPPLY_HOLD, RELOCK_MV + size),
                 (small_from + (2 * index + 1) * SUPPLY_HOLD, RELOCK_MV)]
    return relock_at, small_from, plan


def supply_control(vdd, cold_stop, t_stop, cold_vectors, supply_vectors):
    """Control block that stops at the lock flag, writes the cold start's record, sets the supply
    steps from the flag's crossing as supply_plan does and runs on to the stop among the smaller
    sizes."""
    half = f"{vdd / 2:.4f}"
    codes = loop_model.code_lets(vdd)
    saved = sorted({vector for vector in cold_vectors + supply_vectors if vector.startswith("v(")}
                   | {f"v(fine{i})" for i in range(8)} | {f"v(sel{k})" for k in range(8)}
                   | {f"v(band{i})" for i in range(5)})

    # step times from relock_at and small_from, in the order of supply_plan
    times = [("relock_at", 0.0)]
    for index in range(len(SUPPLY_SIZES_MV)):
        times += [("small_from", 2 * index * SUPPLY_HOLD), ("small_from", (2 * index + 1) * SUPPLY_HOLD)]
    _, _, plan = supply_plan(0.0)
    levels = [0.0] + [mv for _, mv in plan]
    lines = ["let last = length(time) - 1", "let flag = v(flag_lock)",
             f"let crossing = time[last - 1] + ({half} - flag[last - 1]) * (time[last] - time[last - 1])"
             " / (flag[last] - flag[last - 1])",
             # the same sums in the same order as supply_plan, so that the times round alike
             f"let relock_at = crossing - {loop_model.RESET_UNTIL!r} + {loop_model.RESET_UNTIL!r}"
             f" + {SUPPLY_AFTER_LOCK!r}",
             f"let small_from = relock_at + (crossing - {loop_model.RESET_UNTIL!r}) + {RELOCK_MARGIN!r}",
             f"let supply_pwl = vector({4 * len(times)})"]
    # the altered points hold vdd up to the relock step and become breakpoints from the held
    # source's next corner on
    for index, (base, offset) in enumerate(times):
        lines += [f"let supply_pwl[{4 * index}] = {base} + {offset!r}",
                  f"let supply_pwl[{4 * index + 1}] = {vdd + levels[index] * 1e-3:.9g}",
                  f"let supply_pwl[{4 * index + 2}] = {base} + {offset!r} + {loop_model.SUPPLY_EDGE!r}",
                  f"let supply_pwl[{4 * index + 3}] = {vdd + levels[index + 1] * 1e-3:.9g}"]
    lines += ["let arm_pwl = vector(4)", "let arm_pwl[0] = small_from", "let arm_pwl[1] = 0",
              "let arm_pwl[2] = small_from + 1e-12", "let arm_pwl[3] = 1",
              "alter @vsense[pwl] = supply_pwl", "alter @vsupply_arm[pwl] = arm_pwl",
              "delete all", f"stop when v(flag_lock) < {half} when v(supply_arm) > 0.5", "resume"]
    lines += codes + [f"wrdata supply.txt {' '.join(supply_vectors)}"]
    return "\n".join([
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        "save " + " ".join(saved),
        f"stop when v(flag_lock) > {half}",
        f"stop when time > {cold_stop!r}",
        f"tran 1.000e-10 {t_stop:.9e} 0 {loop_model.T_STEP_MAX:.3e} uic",
        *codes,
        f"wrdata cold.txt {' '.join(cold_vectors)}",
        "let locked = v(flag_lock)",
        f"if locked[length(time) - 1] > {half}",
        *lines,
        "end",
        "quit",
        ".endc",
        ".end",
        "",
    ])


def held_source(instance, value, reference):
    """A source held at value, with a corner at every corner of the reference source's PWL.

    A source keeps the time of its next corner when its points are altered during a run, so the
    steps set after the stop take effect as breakpoints only from the next old corner on. Corners
    on the reference source's own add no breakpoint and no time point to the run.
    """
    points = re.search(r"^vrefsrc refsrc 0 PWL\(([^)]*)\)", reference, re.MULTILINE)
    if not points:
        raise BenchError("no reference source to place the held corners on")
    times = points.group(1).split()[::2]
    return f"{instance} 0 PWL(" + " ".join(f"{time} {value:.9g}" for time in times) + ")\n"


def supply_from_cold_start(run_dir, params, word):
    """The cold start at word from reset, run on into the supply steps when the lock flag rose.

    Returns the cold start as loop_model.cold_start_run does, with the CPU seconds of the whole
    run, and the supply record (time, lock flag, supply, stop time) cut where a run of the steps
    alone would have stopped, or the error that the supply record gave.
    """
    params = replace(params, n_word=word)
    if params.band_period_s <= 0:
        raise loop_model.ModelError("a cold start needs the band tuning (band_period_s)")
    run_dir = loop_model.prepare(run_dir)
    vdd = params.vdd
    _, _, cold_stop = loop_model.sequencer_timing(params, LOCK_RUN)
    _, _, latest = supply_plan(cold_stop - loop_model.RESET_UNTIL)
    rises, tsams, t_stop = loop_model.sequencer_timing(params, latest[-1][0] + SUPPLY_HOLD)

    flag_names = ["lock", "lol", "cal_fail"]
    cold_vectors = ["v(inj_en)", "fine_code", "band_code"] + [f"v(flag_{flag})" for flag in flag_names]
    supply_vectors = ["v(flag_lock)", "v(flag_lol)", "v(vsense)", "band_code", "fine_code", "v(supply_arm)"]
    plusargs = {"fcw": int(round(word * 2 ** loop_model.FRACTION_BITS)), "manual": 0, "selftest": 0}
    text = "\n".join([f"* ricochet-edge loop model, cold start and supply steps at word {word}",
                      f".option method=trap reltol={loop_model.RELTOL:g}", ""])
    reference = deck.reference(vdd, rises, t_stop)
    text += reference
    text += loop_model.tsam_timing(tsams, t_stop)
    text += loop_model.logic(params, plusargs, loop_model.RESET_UNTIL + 0.1e-9, run_from_start=True)
    text += held_source("vsense vsense", vdd, reference)
    text += held_source("vsupply_arm supply_arm", 0.0, reference)
    text += loop_model.ring_instance()
    text += loop_model.model_card(params, 0.0, strength_scaled=True)
    text += supply_control(vdd, cold_stop, t_stop, cold_vectors, supply_vectors)
    deck_path = run_dir / "supply.sp"
    deck_path.write_text(text)
    # the finish is checked here, because both parts of the run end on a condition
    wave, cpu = deck.ngspice(deck_path, run_dir / "supply.log", 0.0, run_dir / "cold.txt")
    if "non-increasing" in (run_dir / "supply.log").read_text(errors="replace"):
        raise loop_model.ModelError(f"the supply steps set after the lock are out of order, see {run_dir / 'supply.log'}")

    # cold start, read as loop_model.cold_start_run reads its own run
    kept = wave["time"] <= cold_stop
    wave = {name: values[kept] for name, values in wave.items()}
    t = wave["time"]
    if t[-1] < cold_stop * (1 - 1e-6) and wave["v(flag_lock)"][-1] <= vdd / 2:
        raise loop_model.ModelError(f"cold start: analysis stopped at {t[-1]:.4e} s of {cold_stop:.4e} s "
                                    "without a lock flag")
    start = loop_model.cold_start_record(wave, rises, vdd, flag_names, cpu)
    if start["lock_time_s"] is None:
        return start, None
    try:
        return start, supply_record(run_dir / "supply.txt", params, start["lock_time_s"])
    except (BenchError, MeasureError) as error:
        return start, error


def supply_record(path, params, lock_time):
    """The supply record of the run, checked against the plan for lock_time and cut at the stop
    time of a run of the steps alone."""
    vdd = params.vdd
    _, small_from, plan = supply_plan(lock_time)
    _, _, t_stop = loop_model.sequencer_timing(params, plan[-1][0] + SUPPLY_HOLD)
    wave = read_wrdata(path, ["v(flag_lock)", "v(vsense)", "v(supply_arm)"])
    names = ["time", "v(flag_lock)", "v(vsense)", "v(supply_arm)"]
    kept = wave["time"] < t_stop
    record = {name: wave[name][kept] for name in names}
    if wave["time"][-1] >= t_stop:
        # a run of the steps alone ends on t_stop itself
        for name in names:
            record[name] = np.append(record[name], np.interp(t_stop, wave["time"], wave[name]))
    time, flag, supply = record["time"], record["v(flag_lock)"], record["v(vsense)"]

    # every level that the run reached, held at its planned value from its edge to the next step
    held = [(0.0, 0.0)] + plan
    for (at, mv), (following, _) in zip(held, held[1:] + [(time[-1], None)]):
        begin, end = (at + loop_model.SUPPLY_EDGE if at else 0.0), min(following, time[-1])
        if begin >= end:
            break
        for when in (begin + 1e-12, end - 1e-12):
            if abs(np.interp(when, time, supply) - (vdd + mv * 1e-3)) > 1e-6:
                raise loop_model.ModelError(f"the supply at {when * 1e6:.6f} us reads "
                                            f"{np.interp(when, time, supply) * 1e3:.4f} mV, not the planned "
                                            f"{(vdd + mv * 1e-3) * 1e3:.4f} mV")
    armed = np.interp([small_from - 1e-9, small_from + 1e-9], time, record["v(supply_arm)"])
    if small_from + 1e-9 < time[-1] and not (armed[0] < 0.5 < armed[1]):
        raise loop_model.ModelError(f"the stop was not armed at {small_from * 1e6:.3f} us as planned")
    return {"time": time, "lock": flag, "supply": supply, "t_stop": t_stop}


def supply_figures(record, vdd, lock_time):
    """Largest step held, smallest lost and the relock time from the supply record."""
    figures = {}
    relock_at, small_from, plan = supply_plan(lock_time)
    time, flag = record["time"], record["lock"]
    if time[-1] < record["t_stop"] * (1 - 1e-6) and flag[-1] > vdd / 2:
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
    return figures


# PARTS
# Each part runs on its own thread and takes its ngspice runs to the pool. A part that needs
# another's result waits for that part.

def kick_part(pool, env, preset, sample_at_zero=False):
    guess = beta_bench.ZERO_GUESS.get(env["corner"], kick.ZERO_GUESS)
    measured = pool.submit(PRIORITY["kick"], beta_bench.measure_kick, env, preset,
                           [guess + aim * 1e-12 for aim in KICK_AIMS_PS], tag="model_kick").result()
    beta_bench.print_kick(measured)
    params = beta_bench.model_params(preset, measured, env["vdd"])
    if sample_at_zero:
        # outside sign-off only: the sampler as a repaired tsam path would place it
        log(f"snapshot flip {params.sample_offset_s * 1e12:+.2f} ps moved to the kick zero "
            f"{measured['zero'] * 1e12:+.2f} ps")
        params = replace(params, sample_offset_s=measured["zero"])
    log(f"model: ring {params.f_free_hz / 1e9:.5f} GHz at band {params.band} fine {params.fine0}, "
        f"{params.fine_gain_hz / 1e6:.3f} MHz per code, strength {params.strength}, "
        f"refb to tsam {params.tsam_delay_s * 1e12:.1f} ps, snapshot flip {params.sample_offset_s * 1e12:+.2f} ps")
    return params, measured["cpu"]


def beta_part(pool, run, kicked):
    # The model_beta row is judged by the beta bench. This beta sets the injection bandwidth and
    # the noise budget's loop.
    params, _ = kicked.result()
    beta, _, cpu = pool.submit(PRIORITY["beta"], beta_bench.model_step_beta, run, params).result()
    return beta, cpu


def noise_part(pool, env, preset, kicked, stepped):
    # noise budget at the measured codes, through the loop at the model's beta
    log("jitter is an estimate from .noise and the impulse sensitivity function, not from a noisy run")
    measured = noise.measure(env, preset.band, preset.fine, log,
                             lambda function, *args: pool.submit(PRIORITY["noise"], function, *args))
    params, _ = kicked.result()
    beta, _ = stepped.result()
    return noise.assemble(env, measured, beta, params.fine_gain_hz, log)


def spur_part(pool, run, kicked):
    # fractional lock at 16 + 1/64 with the tracker on
    params, _ = kicked.result()
    fractional = fractional_params(params, FRACTIONAL_WORD)
    log(f"fractional word {FRACTIONAL_WORD}: fine {fractional.fine0}, ring {fractional.f_free_hz / 1e9:.5f} GHz")
    spur_run = pool.submit(PRIORITY["spur"], loop_model.settling_run, run / "model_spur", fractional, 0.0,
                           periods=SPUR_SETTLE + SPUR_RECORD + 1, track=True).result()
    level, offset = loop_model.worst_spur_dbc(spur_run["time"], spur_run["lead"], FRACTIONAL_WORD * F_REF,
                                              spur_run["tsam"][SPUR_SETTLE] - T_REF / 2, SPUR_RECORD)
    errors = spur_run["error"][SPUR_SETTLE:]
    log(f"fractional lock: error {np.min(errors) * 1e12:+.2f} to {np.max(errors) * 1e12:+.2f} ps, "
        f"fine {np.min(spur_run['fine'][SPUR_SETTLE:])} to {np.max(spur_run['fine'][SPUR_SETTLE:])}, "
        f"worst spur at {offset / 1e6:.3f} MHz")
    return level, spur_run["cpu_s"]


def bands_part(preset, kicked):
    # band tuning for the sequencer's search, from the preset's stepped bands
    params, _ = kicked.result()
    bands = sorted(preset.bands)
    if len(bands) < 2:
        raise BenchError(f"the preset stepped {len(bands)} band, two are needed for the band tuning")
    band_period = (1 / preset.bands[bands[-1]] - 1 / preset.bands[bands[0]]) / (bands[-1] - bands[0])
    log("bands " + ", ".join(f"{band}: {preset.bands[band] / 1e9:.4f} GHz" for band in bands)
        + f" at fine {blocks.FINE_MID}, {band_period * 1e12:.3f} ps of period per band")
    return replace(params, band_period_s=band_period)


def supply_word_run(pool, env, run, preset, tuned):
    """The supply sensitivity, then the cold start at the supply word run on into the supply steps,
    or the cold start alone when the sensitivity failed."""
    # The sensitivity runs need only the preset's codes, so they start at once.
    sensitivity = pool.submit(PRIORITY["supply sensitivity"], blocks.supply_sensitivity, env, preset.band,
                              preset.fine)
    params = tuned.result()
    try:
        measured = sensitivity.result()
    except (BenchError, MeasureError) as error:
        start = pool.submit(PRIORITY["supply"], loop_model.cold_start_run, run / f"model_cold_{SUPPLY_WORD:.6f}",
                            params, SUPPLY_WORD, LOCK_RUN).result()
        return start, None, error
    start, supply = pool.submit(PRIORITY["supply"], supply_from_cold_start, run / "model_supply",
                                replace(params, supply_sens=measured[0]), SUPPLY_WORD).result()
    return start, supply, measured


def cold_part(pool, run, tuned, word, supply_word):
    # cold start from reset, the whole sequencer co-simulated
    if word == SUPPLY_WORD:
        start, _, measured = supply_word.result()
        with_supply = not isinstance(measured, Exception)
    else:
        start = pool.submit(PRIORITY["cold start"], loop_model.cold_start_run, run / f"model_cold_{word:.6f}",
                            tuned.result(), word, LOCK_RUN).result()
        with_supply = False
    raised = [flag for flag in ("cal_fail", "lol") if start["flags"][flag]]
    log(f"cold start at word {word} "
        + ("(run on into the supply steps, CPU counted there)" if with_supply
           else f"({start['cpu_s'] / 60:.2f} CPU minutes)")
        + ": lock after "
        + (f"{start['lock_time_s'] * 1e6:.3f} us" if start["lock_time_s"] is not None else "none")
        + f", band {start['band']} fine {start['fine']}"
        + (", flags " + " ".join(raised) if raised else ""))
    times, codes = loop_model.fll_codes(start)
    try:
        bandwidth = loop_model.settling_bandwidth_mhz(times, codes)
        log(f"FLL at word {word}: fine " + " ".join(str(code) for code in codes) + f", {bandwidth:.3f} MHz")
    except loop_model.ModelError as error:
        log(f"FLL at word {word}: no bandwidth ({error})")
        bandwidth = None
    return start["lock_time_s"], bandwidth, 0.0 if with_supply else start["cpu_s"]


def self_test_part(pool, run, tuned):
    # self-test from reset, each item shown by its own status flag
    params = tuned.result()
    test = pool.submit(PRIORITY["self-test"], loop_model.self_test_run, run / "model_selftest", params,
                       SELFTEST_WORD, SELFTEST_RUN).result()
    figures = {"cpu_selftest_min": test["cpu_s"] / 60}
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
    return figures, test["cpu_s"]


def supply_part(tuned, supply_word):
    # supply steps in lock, integer mode
    params = tuned.result()
    start, supply, measured = supply_word.result()
    if isinstance(measured, Exception):
        log(f"supply steps failed, so their figures are not printed: {measured}")
        return {}, 0.0
    sens, frequencies, supplies, sens_cpu = measured
    log(f"ring at band {params.band} fine {params.fine0}: "
        + ", ".join(f"{f / 1e9:.5f} GHz at {v * 1e3:.2f} mV" for f, v in zip(frequencies, supplies))
        + f", {sens:.3f} % per %, {sens_cpu / 60:.2f} CPU minutes")
    cpu = sens_cpu + start["cpu_s"]
    figures = {"cpu_supply_min": cpu / 60}
    if start["lock_time_s"] is None:
        log(f"no lock at word {SUPPLY_WORD} in the cold start, so no supply step was run")
        return figures, cpu
    if isinstance(supply, Exception):
        log(f"supply steps failed, so their figures are not printed: {supply}")
        return figures, cpu
    log(f"supply run to {supply['time'][-1] * 1e6:.3f} us, {start['cpu_s'] / 60:.2f} CPU minutes "
        f"with the cold start at word {SUPPLY_WORD}")
    try:
        found = supply_figures(supply, params.vdd, start["lock_time_s"])
    except (BenchError, MeasureError) as error:
        log(f"supply steps failed, so their figures are not printed: {error}")
        return figures, cpu
    return {"supply_sens_pct_per_pct": sens, **found, **figures}, cpu


# CROSSING STARTS

def crossing_of(errors, zero, period):
    """For each error, 0 when it lies nearer the intended crossing's kick zero than the other's
    (half a period away) and 1 when nearer the other, with the distance from that zero."""
    errors = np.asarray(errors, dtype=float)
    if not (np.all(np.isfinite(errors)) and math.isfinite(zero) and period > 0):
        raise MeasureError("errors, kick zero and period must be finite")
    offset = np.mod(errors - zero + period / 2, period) - period / 2
    other = np.abs(offset) > period / 4
    distance = np.where(other, np.mod(offset, period) - period / 2, offset)
    return other.astype(int), distance


def tracker_push(fines, kicks, gain_hz, f_nom):
    """Change of the ring's drift (s a period) that the tracker made over the fine codes given, and
    whether it works against the mean kick over them, which then has to grow to hold the ring."""
    fines = np.asarray(fines, dtype=float)
    kicks = np.asarray(kicks, dtype=float)
    if fines.size < 2 or kicks.size != fines.size or not (np.all(np.isfinite(fines)) and np.all(np.isfinite(kicks))):
        raise MeasureError("the tracker is read over at least two periods of fine codes and kicks")
    change = gain_hz * (fines[-1] - fines[0]) / f_nom * T_REF
    return change, bool(change * np.mean(kicks) < 0 and abs(fines[-1] - fines[0]) >= 2)


def first_period(mask):
    found = np.flatnonzero(mask)
    return int(found[0]) if found.size else None


def start_summary(result, params, zero, start):
    """Where a start from the crossing ended, the lock flag's time and the tracker's direction."""
    period = 1 / (params.n_word * F_REF)
    errors, fines, pointers = result["error"], result["fine"], result["pointer"]
    sides, distances = crossing_of(errors, zero, period)
    held = np.abs(distances) <= SETTLED_WITHIN
    lines = [f"start {start * 1e12:+.1f} ps from the crossing, {(start - zero) * 1e12:+.1f} ps from the kick zero"]
    for index in list(range(0, errors.size, 50)) + [errors.size - 1]:
        lines.append(f"  period {index:4d}: error {errors[index] * 1e12:+8.2f} ps, "
                     f"{'other' if sides[index] else 'intended'} crossing {distances[index] * 1e12:+7.2f} ps "
                     f"from its zero, fine {fines[index]}, pointer {pointers[index]}"
                     + ("" if result["injecting"][index] else ", injection off"))

    # stretches on either crossing's side, and the tracker's direction over each
    stretches = []
    index = 0
    while index < errors.size:
        end = index
        while end + 1 < errors.size and sides[end + 1] == sides[index]:
            end += 1
        if end + 1 - index >= SIDE_SHORTEST:
            kicks = loop_model.kick_at(params, errors[index:end + 1])
            change, against = tracker_push(fines[index:end + 1], kicks, params.fine_gain_hz, params.n_word * F_REF)
            stretches.append((index, end, int(sides[index]), change, against, bool(np.any(held[index:end + 1]))))
        index = end + 1
    for first, last, side, change, against, settled in stretches:
        lines.append(f"  periods {first} to {last} on the {'other' if side else 'intended'} crossing's side"
                     + (f", within {SETTLED_WITHIN * 1e12:.0f} ps of its zero at times" if settled else "")
                     + f": fine {fines[first]} to {fines[last]}, tracker moved the drift by {change * 1e12:+.3f} ps "
                     + "a period, " + ("against injection" if against else "not against injection"))
    flags = result["lock_flag_at"]
    lock_at = float(flags[0] - result["enabled_at"][0]) if flags.size else None
    end_side = "other" if sides[-1] else "intended"
    summary = {
        "start_ps": start * 1e12,
        "end_crossing": end_side if held[-1] else f"none (nearest the {end_side}, "
                                                  f"{distances[-1] * 1e12:+.1f} ps from its zero)",
        "lock_flag_us": None if lock_at is None else lock_at * 1e6,
        "lock_flag_end": result["lock_flag_end"],
        "lock_flag_rises": int(flags.size),
        "pointer_end": int(pointers[-1]),
        "first_held_other": first_period(held & (sides == 1)),
        "first_held_intended": first_period(held & (sides == 0)),
        "side_changes": int(np.count_nonzero(np.diff(sides))),
        "tracker_against": any(against for _, _, side, _, against, _ in stretches if side),
        "cpu_min": result["cpu_s"] / 60,
    }
    return summary, lines


def crossing_starts(env, starts_ps):
    """The model started starts_ps (late) from the crossing at word 16, tracker on, each start for
    START_PERIODS reference periods, on the kick table and codes that this run measures."""
    run = env["dir"]
    deck.prepare(run)
    preset = blocks.find_preset(env, F_OUT, log)
    loop_model.compile_shared(run / "model_images")
    guess = beta_bench.ZERO_GUESS.get(env["corner"], kick.ZERO_GUESS)
    measured = beta_bench.measure_kick(env, preset, [guess + aim * 1e-12 for aim in KICK_AIMS_PS], tag="model_kick")
    beta_bench.print_kick(measured)
    params = beta_bench.model_params(preset, measured, env["vdd"])
    zero = measured["zero"]
    cpu = preset.cpu + measured["cpu"]
    log(f"model: ring {params.f_free_hz / 1e9:.5f} GHz at band {params.band} fine {params.fine0}, kick zero "
        f"{zero * 1e12:+.2f} ps, snapshot flip {params.sample_offset_s * 1e12:+.2f} ps, lock point "
        f"{loop_model.lock_error(params) * 1e12:+.2f} ps")
    half = 0.5 / (params.n_word * F_REF)
    grid = np.linspace(zero - half, zero + half, 2001)
    kicks = loop_model.kick_at(params, grid)
    unstable = grid[np.flatnonzero((kicks[:-1] <= 0) & (kicks[1:] > 0))]
    log("model kick: unstable zeros at " + ", ".join(f"{(value - zero) * 1e12:+.1f}" for value in unstable)
        + " ps from the kick zero")

    figures = {}
    for start_ps in starts_ps:
        start = start_ps * 1e-12
        result = loop_model.settling_run(run / f"model_start_{start_ps:g}", params, start, periods=START_PERIODS,
                                         track=True, reenable=True)
        cpu += result["cpu_s"]
        summary, lines = start_summary(result, params, zero, start)
        for line in lines:
            log(line)
        name = f"start_{start_ps:g}"
        figures[f"{name}_crossing"] = summary["end_crossing"]
        figures[f"{name}_lock_flag_us"] = "none" if summary["lock_flag_us"] is None else summary["lock_flag_us"]
        figures[f"{name}_lock_flag_at_end"] = int(summary["lock_flag_end"])
        figures[f"{name}_lock_flag_rises"] = summary["lock_flag_rises"]
        figures[f"{name}_pointer_end"] = summary["pointer_end"]
        for key in ("first_held_other", "first_held_intended"):
            figures[f"{name}_{key}"] = "none" if summary[key] is None else summary[key]
        figures[f"{name}_side_changes"] = summary["side_changes"]
        figures[f"{name}_tracker_against_injection"] = int(summary["tracker_against"])
    figures["cpu_min"] = cpu / 60
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")


def main(env, sample_at_zero=False):
    run = env["dir"]
    deck.prepare(run)
    started = time.monotonic()

    # preset codes on the reduced deck, then the model's images compiled once for every run
    preset = blocks.find_preset(env, F_OUT, log)
    loop_model.compile_shared(run / "model_images")

    output = PartOutput(sys.stdout)
    sys.stdout = output
    pool = Pool(NGSPICE_AT_ONCE, output)
    try:
        kicked = Part(output, kick_part, pool, env, preset, sample_at_zero)
        stepped = Part(output, beta_part, pool, run, kicked)
        budget = Part(output, noise_part, pool, env, preset, kicked, stepped)
        spur = Part(output, spur_part, pool, run, kicked)
        tuned = Part(output, bands_part, preset, kicked)
        supply_word = Part(output, supply_word_run, pool, env, run, preset, tuned)
        starts = [Part(output, cold_part, pool, run, tuned, word, supply_word) for word in LOCK_WORDS]
        test = Part(output, self_test_part, pool, run, tuned)
        supply = Part(output, supply_part, tuned, supply_word)

        def finished(part):
            """The part's result once its lines are printed, in the order of the parts."""
            try:
                return part.result()
            finally:
                output.stream.write("".join(part.lines))
                output.stream.flush()

        figures = {"cpu_preset_min": preset.cpu / 60}
        _, kick_cpu = finished(kicked)
        figures["cpu_kick_min"] = kick_cpu / 60
        cpu = preset.cpu + kick_cpu

        beta, beta_cpu = finished(stepped)
        cpu += beta_cpu
        figures["step_beta"] = beta
        figures["inj_bw_mhz"] = -math.log(1 - beta) * F_REF / (2 * math.pi) / 1e6

        jitter = finished(budget)
        noise_cpu = jitter.pop("cpu_s")
        cpu += noise_cpu
        figures.update(jitter)
        figures["cpu_noise_min"] = noise_cpu / 60

        level, spur_cpu = finished(spur)
        cpu += spur_cpu
        figures["cpu_spur_min"] = spur_cpu / 60
        figures["frac_spur_dbc"] = level

        finished(tuned)
        lock_times, bandwidths = [], []
        cold_cpu = 0.0
        for start in starts:
            lock_time, bandwidth, seconds = finished(start)
            lock_times.append(lock_time)
            bandwidths.append(bandwidth)
            cold_cpu += seconds
        cpu += cold_cpu
        figures["cpu_cold_min"] = cold_cpu / 60
        if all(value is not None for value in lock_times):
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

        found, test_cpu = finished(test)
        cpu += test_cpu
        figures.update(found)

        found, supply_cpu = finished(supply)
        cpu += supply_cpu
        figures.update(found)
    finally:
        pool.close()
        sys.stdout = output.stream

    # The 16 + 2^-16 pattern and the reference return are not run by this bench yet, so it
    # prints no figure for them.
    log("not run: 16 + 2^-16 pattern, reference return")
    log(f"{cpu / 60:.2f} CPU minutes in {(time.monotonic() - started) / 60:.2f} minutes of wall time, "
        f"at most {NGSPICE_AT_ONCE} ngspice runs at once")

    figures["cpu_min"] = cpu / 60
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="model bench; run by signoff, or outside sign-off with the "
                                     "snapshot's flip moved to the kick zero")
    parser.add_argument("--sample-at-zero", metavar="CORNER",
                        help="outside sign-off: run at CORNER with the model's sampler at the kick zero")
    parser.add_argument("--start-ps", type=float, nargs="+", metavar="PS",
                        help="outside sign-off: start the model this far late of the crossing, tracker on")
    parser.add_argument("--corner", default="tt", help="corner of --start-ps (default tt)")
    args = parser.parse_args()
    try:
        if args.start_ps:
            crossing_starts(deck.standalone_environment(args.corner, ROOT / f"build/model_starts/{args.corner}"),
                            args.start_ps)
        elif args.sample_at_zero is None:
            main(deck.environment())
        else:
            main(deck.standalone_environment(args.sample_at_zero, ROOT / f"build/model_at_zero/{args.sample_at_zero}"),
                 sample_at_zero=True)
    except (BenchError, MeasureError, subprocess.CalledProcessError, OSError, ImportError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
