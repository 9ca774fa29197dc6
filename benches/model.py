#!/usr/bin/env python3
import sys
from pathlib import Path

# A script's own folder comes first on the path, where benches/select.py would hide the
# standard module that subprocess needs, so the project root takes its place.
ROOT = Path(__file__).resolve().parents[1]
sys.path[0] = str(ROOT)

import itertools  # noqa: E402
import math  # noqa: E402
import queue  # noqa: E402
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

# POOL
NGSPICE_AT_ONCE = 3
# Queue order of the runs, lowest first. The cold start at the supply word and then the supply
# run are the longest chain, so they go ahead of everything else once they can start.
PRIORITY = {"supply": 0, "kick": 1, "supply cold start": 2, "supply sensitivity": 3, "noise": 4, "self-test": 5,
            "cold start": 6, "beta": 7, "spur": 8}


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


def supply_steps(run, params, lock_time, sensitivity, submit):
    """The model's lock flag through supply steps, all in one run from reset at SUPPLY_WORD, with
    the ring's supply sensitivity on transistors as measured by blocks.supply_sensitivity.

    The run repeats the cold start at that word, whose lock flag came lock_time after reset, so the
    relock step comes a fixed time after the flag. The smaller sizes follow, up and back in rising
    order from the relocked level, once the relock has had the cold start's time and a margin. The
    run stops where the flag first falls among them, because the sizes after it would land in a
    second relock. submit takes the supply run to the pool.
    """
    figures = {}
    sens, frequencies, supplies, cpu = sensitivity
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
    result = submit(loop_model.supply_step_run, run / "model_supply", params, SUPPLY_WORD,
                    [(at, mv * 1e-3) for at, mv in plan], plan[-1][0] + SUPPLY_HOLD,
                    f"v(flag_lock) < {vdd / 2:.4f} when v(supply_arm) > 0.5", arm_at=small_from).result()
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


# PARTS
# Each part runs on its own thread and takes its ngspice runs to the pool. A part that needs
# another's result waits for that part.

def kick_part(pool, env, preset):
    guess = beta_bench.ZERO_GUESS.get(env["corner"], kick.ZERO_GUESS)
    measured = pool.submit(PRIORITY["kick"], beta_bench.measure_kick, env, preset,
                           [guess + aim * 1e-12 for aim in KICK_AIMS_PS], tag="model_kick").result()
    beta_bench.print_kick(measured)
    params = beta_bench.model_params(preset, measured, env["vdd"])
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


def cold_part(pool, run, tuned, word):
    # cold start from reset, the whole sequencer co-simulated
    params = tuned.result()
    priority = PRIORITY["supply cold start" if word == SUPPLY_WORD else "cold start"]
    start = pool.submit(priority, loop_model.cold_start_run, run / f"model_cold_{word:.6f}", params, word,
                        LOCK_RUN).result()
    raised = [flag for flag in ("cal_fail", "lol") if start["flags"][flag]]
    log(f"cold start at word {word} ({start['cpu_s'] / 60:.2f} CPU minutes): lock after "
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
    return start["lock_time_s"], bandwidth, start["cpu_s"]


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


def supply_part(pool, env, run, preset, tuned, supply_start):
    # supply steps in lock, integer mode
    # The sensitivity runs need only the preset's codes, so they start at once and are counted
    # even when no supply step follows.
    sensitivity = pool.submit(PRIORITY["supply sensitivity"], blocks.supply_sensitivity, env, preset.band,
                              preset.fine)
    params = tuned.result()
    supply_lock, _, _ = supply_start.result()
    if supply_lock is None:
        log(f"no lock at word {SUPPLY_WORD} in the cold start, so no supply step was run")
        try:
            cpu = sensitivity.result()[3]
        except BenchError as error:
            log(f"the supply sensitivity runs failed: {error}")
            return {}, 0.0
        return {"cpu_supply_min": cpu / 60}, cpu
    try:
        supply, cpu = supply_steps(run, params, supply_lock, sensitivity.result(),
                                   lambda function, *args, **keywords: pool.submit(PRIORITY["supply"], function,
                                                                                   *args, **keywords))
    except (BenchError, MeasureError) as error:
        log(f"supply steps failed, so their figures are not printed: {error}")
        return {}, 0.0
    supply["cpu_supply_min"] = cpu / 60
    return supply, cpu


def main():
    env = deck.environment()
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
        kicked = Part(output, kick_part, pool, env, preset)
        stepped = Part(output, beta_part, pool, run, kicked)
        budget = Part(output, noise_part, pool, env, preset, kicked, stepped)
        spur = Part(output, spur_part, pool, run, kicked)
        tuned = Part(output, bands_part, preset, kicked)
        starts = [Part(output, cold_part, pool, run, tuned, word) for word in LOCK_WORDS]
        test = Part(output, self_test_part, pool, run, tuned)
        supply = Part(output, supply_part, pool, env, run, preset, tuned, starts[LOCK_WORDS.index(SUPPLY_WORD)])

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
    try:
        main()
    except (BenchError, MeasureError, subprocess.CalledProcessError, OSError, ImportError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
