#!/usr/bin/env python3
import argparse
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import blocks, deck  # noqa: E402
from benches.deck import BenchError, F_REF, T_REF  # noqa: E402
from tools.edges import crossings, crossings_diff  # noqa: E402
from tools.kick_margin import kick_margin  # noqa: E402
from tools.lock_error import lock_error_ps  # noqa: E402
from tools.loop_measure import (beta_from_changes, count_errors, counts_per_period, mean_slope,  # noqa: E402
                                phase_errors, response_difference_pct, wrong_corrections)
from tools.measure_error import MeasureError  # noqa: E402
from tools.pulse import min_pulse_pct  # noqa: E402
from tools.spur import amplitude_sum_dbc, kick_zero_and_beta, ref_spur_dbc, skew_spur_dbc  # noqa: E402

# FREQUENCY PLAN
N_INT = 16
F_OUT = N_INT * F_REF
T_OUT = 1 / F_OUT

# RUNS
T_STEP_MAX = blocks.T_STEP_MAX
START_ERROR = 30e-12        # settling run, first injection's distance late of the kick zero
SETTLE_PERIODS = 100        # settling run, fixed in advance
HELD_PERIODS = 40           # settling run, slope window
STEP = 30e-12               # transistor run, reference phase step
STEP_AFTER = 2              # transistor run, injections before the step
RUN_PERIODS = 22            # transistor run
WINDOW = 10                 # lock error, spur and power over the last periods
CORRECTIONS = 5
AGREEMENT_PERIODS = 20
EARLIEST_EDGE = 0.4e-9
KICK_FINE_SPREAD = 1        # fine codes between the kick run and the preset
# The table reaches 36 ps and a few more from the lock point on both sides, for the step toward the
# kick's weaker side, with the zero near -11 to -17 ps (run IJ). The four outer points take it past a quarter
# period from the zero on both sides for the model's half-period closure, and folded by half a
# period they fall between the others.
KICK_OFFSETS = [x * 1e-12 for x in (-93, -80, -65, -55, -45, -35, -25, -18, -12, -6, 0, 10, 20, 30, 40, 52, 66)]


def log(text):
    print("# " + text, flush=True)


# STRENGTH TABLE

table_strength = blocks.table_strength


# LOGIC

def logic_args(band, fine, strength, track):
    return {"fcw": N_INT << 16, "manual": 1, "band": band, "fine": fine, "str": strength,
            "track": 1 if track else 0, "pointer": 0}


# PLACING THE REFERENCE

def first_injection_edge(ring, tsam_delay, error):
    """Reference edge, at least one period after the earliest edge, whose tsam leads a ring crossing by error.

    Crossings beyond the timing run's end are extrapolated from its last ten periods.
    """
    ring = np.asarray(ring, dtype=float)
    if ring.size < 11:
        raise BenchError(f"{ring.size} ring crossings in the timing run, too few to place the first injection")
    period = (ring[-1] - ring[-11]) / 10
    crossing = blocks.ring_crossing_after(ring, EARLIEST_EDGE + T_REF + tsam_delay - error, period)
    if crossing > ring[-1] + (int(T_REF / period) + 1) * period:
        raise BenchError("the timing run is too short to place the first injection")
    return crossing + error - tsam_delay


def step_toward_weaker_side(lock_offset, offsets, kicks, size=STEP):
    """Reference step from the lock point toward the side of the kick that removes the smaller
    share of a large error (tools.kick_margin), late (a positive step) on a tie."""
    _, late, early = kick_margin(offsets, kicks, lock_offset)
    return size if late <= early else -size


def reference_edges(first_injection, periods, step):
    """Edge 0 arms inj_en on its falling edge; edges from STEP_AFTER injections on are moved by step."""
    edges = [first_injection - T_REF]
    for k in range(periods + 1):
        edges.append(first_injection + k * T_REF + (step if k >= STEP_AFTER else 0.0))
    return edges


# TRANSISTOR RUN

def transistor_run(env, band, fine, strength, edges, t_stop, track, name):
    run = env["dir"]
    vdd = env["vdd"]
    deck_path = run / f"{name}.sp"
    wr = run / f"{name}.txt"
    vectors = (["v(clkout)", "v(tsam)", "v(xtop.inj_en)", "v(xtop.ph0)", "v(xtop.ph4)",
                "i(vsupa)", "i(vsupd)"]
               + [f"v(xtop.fine{i})" for i in range(8)] + [f"v(xtop.ig{k})" for k in range(8)])
    text = deck.deck_head(env, f"ricochet-edge loop at N = {N_INT}, {name}")
    text += deck.top_instance()
    text += deck.reference(vdd, edges, t_stop)
    # enable rises just after edge 0, so inj_en rises on its falling edge
    text += deck.cosim(vdd, logic_args(band, fine, strength, track), enable_at=edges[0] + 0.1e-9)
    text += deck.ring_kick(vdd, band, fine)
    text += deck.control(wr, vectors, t_stop, T_STEP_MAX)
    deck_path.write_text(text)
    return deck.ngspice(deck_path, run / f"{name}.log", t_stop, wr)


def loop_errors(wave, vdd):
    """tsam edges after injection enable and the error at each, and the ring's crossings."""
    t = wave["time"]
    enable = crossings(t, wave["v(xtop.inj_en)"], vdd / 2, "rise")
    if enable.size != 1:
        raise BenchError(f"inj_en rose {enable.size} times")
    tsam = crossings(t, wave["v(tsam)"], vdd / 2, "rise")
    tsam = tsam[tsam > enable[0]]
    ring = crossings_diff(t, wave["v(xtop.ph0)"], wave["v(xtop.ph4)"], "rise")
    # the last tsam edge may come too close to the end to see a crossing after it
    tsam = tsam[tsam < ring[-1] - T_OUT / 2]
    return enable[0], tsam, phase_errors(tsam, ring, T_OUT), ring


def output_figures(wave, vdd, t_enable, t_stop):
    """Lock error, spur, shortest pulse and power of the output over the last WINDOW reference periods."""
    t = wave["time"]
    t_start = t_stop - WINDOW * T_REF
    rises = crossings(t, wave["v(clkout)"], vdd / 2, "rise")
    falls = crossings(t, wave["v(clkout)"], vdd / 2, "fall")
    window = rises[(rises >= t_start) & (rises <= t_stop)]
    window = window[: (window.size // N_INT) * N_INT]
    inside = (t >= t_start) & (t <= t_stop)
    current = -(wave["i(vsupa)"] + wave["i(vsupd)"])
    power = vdd * np.trapezoid(current[inside], t[inside]) / (t[inside][-1] - t[inside][0])
    pulse = min_pulse_pct(rises, falls, T_OUT, t_enable)
    log(f"shortest output pulse: {pulse.level} at {pulse.start * 1e9:.3f} ns")
    return {
        "lock_error_ps": lock_error_ps(window, T_OUT, t_start, t_stop),
        "ref_spur_dbc": ref_spur_dbc(window, F_OUT, F_REF),
        "min_pulse_pct": pulse.pct,
        "power_mw": power * 1e3,
    }


def write_phase(path, tsam, errors):
    with open(path, "w") as handle:
        handle.write("time_ns,error_ps\n")
        for time, value in zip(tsam, errors):
            handle.write(f"{time * 1e9:.4f},{value * 1e12:.4f}\n")


# BLOCK MEASUREMENTS

def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def block_measurements(env):
    """Preset and kick curve, and the CPU seconds of each."""
    from benches.kick import kick_at
    searched = blocks.search_codes(env, F_OUT, log)
    band, fine = searched[0], searched[1]
    strength = table_strength(env["dir"], band)
    kick_env = dict(env, dir=env["dir"] / "kick")

    # The kick table, on its own static-code deck, goes alongside the preset's timing runs, which
    # take this bench's co-simulated deck so that their crossings place the transistor run. Its
    # two kick runs after the pilot make three ngspice processes at most.
    before = child_cpu()
    with ThreadPoolExecutor(max_workers=1) as pool:
        kick_job = pool.submit(kick_at, kick_env, band, fine, strength, KICK_OFFSETS, log)
        preset = blocks.confirm_preset(env, F_OUT, searched, log, logic=lambda band, fine, strength: logic_args(
            band, fine, strength, False), strength=strength, settle_periods=blocks.LOOP_SETTLE_PERIODS)
        kicks, kick_tsam_delay, flip = kick_job.result()
    kick_cpu = child_cpu() - before - (preset.cpu - searched[3])
    # One fine code moves the ring by 0.06 % at most, which the kick does not see; further off,
    # the kick runs again at the preset.
    if abs(preset.fine - fine) > KICK_FINE_SPREAD:
        log(f"kick run at fine {fine} is {preset.fine - fine:+d} codes off the preset, run again")
        before = child_cpu()
        kicks, kick_tsam_delay, flip = kick_at(kick_env, preset.band, preset.fine, preset.strength, KICK_OFFSETS,
                                               log)
        kick_cpu += child_cpu() - before
        fine = preset.fine
    log(f"kick table at band {band} fine {fine} strength {strength}")
    log(f"refb to tsam: {preset.tsam_delay * 1e12:.1f} ps in the timing run, {kick_tsam_delay * 1e12:.1f} ps "
        "in the kick run")
    for offset, kick in zip(KICK_OFFSETS, kicks):
        log(f"kick at {offset * 1e12:+.0f} ps: {kick * 1e12:+.3f} ps")
    log(f"snapshot flips at {flip * 1e12:+.2f} ps")
    measured = {
        "band": preset.band, "fine": preset.fine, "gain": preset.gain, "strength": preset.strength,
        "ring": preset.ring, "tsam_delay": preset.tsam_delay, "f_ring": preset.f_ring,
        "kicks": np.asarray(kicks), "flip": flip, "cpu": preset.cpu + kick_cpu,
    }
    return measured, {"preset": preset.cpu, "kick": kick_cpu}


def measure_blocks(env):
    return block_measurements(env)[0]


def model_params(blocks_measured, vdd):
    from model.loop_model import Params
    return Params(
        f_free_hz=blocks_measured["f_ring"],
        fine0=blocks_measured["fine"],
        fine_gain_hz=blocks_measured["gain"],
        kick_offsets_s=list(KICK_OFFSETS),
        kick_s=list(blocks_measured["kicks"]),
        tsam_delay_s=blocks_measured["tsam_delay"],
        sample_offset_s=blocks_measured["flip"],
        band=blocks_measured["band"],
        strength=blocks_measured["strength"],
        vdd=vdd,
        n_word=float(N_INT),
    )


# BENCH

def set_word(word):
    """Integer word of the run, 16 in sign-off."""
    global N_INT, F_OUT, T_OUT
    N_INT = deck.integer_word(word, "loop")
    F_OUT = N_INT * F_REF
    T_OUT = 1 / F_OUT


def main(env):
    run = env["dir"]
    vdd = env["vdd"]
    deck.prepare(run)
    figures = {}

    # block measurements on the reduced deck
    measured, block_cpu = block_measurements(env)
    offset_hz = measured["f_ring"] - F_OUT
    tolerance = blocks.preset_tolerance(measured["gain"])
    zero, kick_beta = kick_zero_and_beta(KICK_OFFSETS, measured["kicks"])
    figures.update(band=measured["band"], fine=measured["fine"], strength=measured["strength"],
                   fine_gain_mhz=measured["gain"] / 1e6, ring_offset_mhz=offset_hz / 1e6,
                   tsam_delay_ps=measured["tsam_delay"] * 1e12, snapshot_flip_ps=measured["flip"] * 1e12,
                   kick_zero_ps=zero * 1e12, kick_beta=kick_beta,
                   tsam_skew_ps=(measured["flip"] - zero) * 1e12,
                   cpu_preset_min=block_cpu["preset"] / 60, cpu_kick_min=block_cpu["kick"] / 60,
                   cpu_blocks_min=measured["cpu"] / 60)

    # settling run on the model
    from model.loop_model import lock_error, settling_run, step_run
    params = model_params(measured, vdd)
    # The start is placed from the kick zero, not from the tsam-to-crossing axis: 30 ps on that axis
    # left the ring 49 ps from the zero at tt, where the kick no longer outweighs the preset's offset.
    settle = settling_run(run / "model_settle", params, zero + START_ERROR, periods=SETTLE_PERIODS, track=True)
    errors = np.asarray(settle["error"])
    if errors.size < SETTLE_PERIODS:
        raise BenchError(f"settling run gave {errors.size} errors of {SETTLE_PERIODS}")
    write_phase(run / "settle_phase.csv", settle["tsam"], errors)
    figures.update(model_start_error_ps=abs(errors[0] - zero) * 1e12,
                   drift_ps=abs(mean_slope(errors[:SETTLE_PERIODS] * 1e12, HELD_PERIODS)),
                   settled_error_ps=float(np.mean(errors[SETTLE_PERIODS - WINDOW:SETTLE_PERIODS])) * 1e12,
                   cpu_settle_min=settle["cpu_s"] / 60)

    # transistor run, started in lock with the fine code held
    # The ring may sit half a fine step off the word where one step is over 2 MHz (ss).
    if abs(offset_hz) > tolerance:
        print_figures(figures)
        raise BenchError(f"the ring starts {offset_hz / 1e6:+.3f} MHz off the word, more than "
                         f"{tolerance / 1e6:.2f} MHz")
    # the error where the measured kick cancels the drift of one period, as the model's step run starts
    lock_offset = lock_error(params)
    _, margin_late, margin_early = kick_margin(KICK_OFFSETS, measured["kicks"], lock_offset)
    figures.update(lock_offset_ps=lock_offset * 1e12, kick_margin_late=margin_late, kick_margin_early=margin_early)
    step = step_toward_weaker_side(lock_offset, KICK_OFFSETS, measured["kicks"])
    first = first_injection_edge(measured["ring"], measured["tsam_delay"], lock_offset)
    edges = reference_edges(first, RUN_PERIODS, step)
    t_stop = edges[1] + RUN_PERIODS * T_REF + abs(step)
    log(f"first injection edge {first * 1e9:.4f} ns, expected lock offset {lock_offset * 1e12:.2f} ps, "
        f"step {step * 1e12:+.0f} ps, run to {t_stop * 1e9:.2f} ns")
    wave, cpu = transistor_run(env, measured["band"], measured["fine"], measured["strength"],
                               edges, t_stop, track=False, name="loop")
    t_enable, tsam, error, ring = loop_errors(wave, vdd)
    write_phase(run / "loop_phase.csv", tsam, error)
    if error.size < RUN_PERIODS:
        raise BenchError(f"transistor run gave {error.size} injections of {RUN_PERIODS}")
    counts = counts_per_period(tsam[:RUN_PERIODS], ring, T_OUT)
    settled = float(np.mean(error[:STEP_AFTER]))
    after = error[STEP_AFTER:]
    figures.update(
        start_error_ps=abs(after[0] - settled) * 1e12,
        pre_step_drift_ps=(error[STEP_AFTER - 1] - error[0]) * 1e12 / (STEP_AFTER - 1),
        pre_step_error_ps=settled * 1e12,
        count_errors=count_errors(counts, N_INT),
        wrong_corrections=wrong_corrections(after, settled, CORRECTIONS),
        beta=beta_from_changes(after[:8]),
        cpu_transistor_min=cpu / 60,
        cpu_s_per_ns=cpu / (t_stop * 1e9),
    )
    output = output_figures(wave, vdd, t_enable, t_stop)
    # The run holds the fine code at the injection-only lock point, while the tracker holds the
    # phase where the snapshot flips, so the standing skew's spur is added to what the run shows.
    measured_spur = output.pop("ref_spur_dbc")
    skew_spur = skew_spur_dbc(F_OUT, kick_beta, measured["flip"] - zero)
    figures.update(output, ref_spur_measured_dbc=measured_spur, ref_spur_skew_dbc=skew_spur,
                   ref_spur_dbc=amplitude_sum_dbc(measured_spur, skew_spur))

    # the model's run of the same step
    model = step_run(run / "model_step", params, step, periods=RUN_PERIODS, step_after=STEP_AFTER)
    model_error = np.asarray(model["error"])
    if model_error.size < STEP_AFTER + AGREEMENT_PERIODS:
        raise BenchError(f"model step run gave {model_error.size} errors")
    model_response = model_error[STEP_AFTER:STEP_AFTER + AGREEMENT_PERIODS] - np.mean(model_error[:STEP_AFTER])
    count = min(AGREEMENT_PERIODS, after.size)
    figures["model_error_pct"] = response_difference_pct(model_response[:count], after[:count] - settled, step)
    figures["step_ps"] = step * 1e12
    figures["cpu_model_step_min"] = model["cpu_s"] / 60
    figures["cpu_min"] = (measured["cpu"] + settle["cpu_s"] + cpu + model["cpu_s"]) / 60
    print_figures(figures)


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="loop bench; run by signoff, or at another word outside sign-off")
    parser.add_argument("--word", type=float, help="integer word, outside sign-off")
    parser.add_argument("--corner", default="tt", help="corner of a run at --word (tt)")
    parser.add_argument("--out", type=Path, help="run folder of a run at --word (build/loop_word/CORNER_WORD)")
    args = parser.parse_args()
    try:
        if args.word is None:
            main(deck.environment())
        else:
            set_word(args.word)
            out = args.out or ROOT / f"build/loop_word/{args.corner}_{args.word:g}"
            main(deck.standalone_environment(args.corner, out))
    except (BenchError, MeasureError, subprocess.CalledProcessError, OSError, ImportError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
