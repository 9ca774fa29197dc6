#!/usr/bin/env python3
import argparse
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import blocks, deck  # noqa: E402
from benches.deck import BenchError  # noqa: E402
from tools.edges import crossings, crossings_diff  # noqa: E402
from tools.measure_error import MeasureError  # noqa: E402
from tools.spur import kick_zero_and_beta  # noqa: E402

F_TARGET = 4.0e9
POINTER = 0                  # injector on the ph0/ph4 pair

# TIMING
# A run at 1 ps moved no kick by more than 0.05 ps against this step, and the ring by 1 MHz.
T_STEP_MAX = blocks.T_STEP_MAX       # the loop bench runs at the same step
SPACING = 0.75e-9            # reference edges three ring periods apart
REF_HIGH = 0.35e-9           # leaves the sampler 0.4 ns of precharge
FIRST_EDGE = 0.05e-9         # loads the retime flops on its falling edge, injection off
QUIET_FIRST = 0.8e-9
QUIET_EDGES = 2              # injection off, gives the period and the refb-to-tsam delay
QUIET_EVERY = 4              # every fourth edge of a kick run has injection off
CODE_EDGE = 10e-12
# The beta bench takes its kick table at two ring periods an edge. The reference stays
# high until the injection window has closed, and the sampler's precharge at the tsam fall, which
# moves the ring, must come before the next edge's phase-before crossing, T - e - SHORT_HIGH after
# it. An edge aimed late of the tsam edge (e above LATE_EDGE) is followed three periods later.
SHORT_SPACING = 0.5e-9
SHORT_HIGH = 0.2e-9
LATE_EDGE = 0.0

# PLAN
ZERO_GUESS = -13e-12         # kick zero against the tsam edge, about the sampler's aperture delay
CURVE_PS = [-30, -20, -10, 0, 10, 20, 30]
CURVE_AIM_PS = [-38, -20, -10, 0, 10, 20, 38]  # the ends land within about 6 ps of their aim
SPAN_JUDGED = 30e-12
NEAR = 3e-12                 # beta points either side of the zero at the nominal code
ZERO_FIT = 6e-12             # the slope is fitted over this much either side of the zero
OTHER = 4e-12                # beta points at the other codes
CODE0 = 2e-12                # code 0 points, which also place the sampler's decision
QUIET_SPREAD = 8e-12         # quiet edges either side of the sampler's decision
BETA_GUESS = 0.13            # only places the pulses
SPAN_GUESS = 20e-12          # the placing model saturates the kick beyond this
# kick_at runs its last group of kicks and the closing quiet edge beside the rest. Every edge that
# bounded the sampler's flip in run CI5 (the quiet edges and the kicks from -20 to -10 ps) stays
# in the first run, which lands them where one run did.
SECOND_RUN = QUIET_EVERY


class Plan:
    """Reference edges of one kick run: (e aimed at, strength code, injection enabled).

    An edge with injection off follows every two kicked edges, alternately on either side of
    the sampler's decision, and the run opens and closes with one.
    """

    open_end = False             # the last point is placed and its phase before read, but not run

    def __init__(self, kicked):
        self.points = []
        side = -1
        for index, point in enumerate(kicked):
            if index % (QUIET_EVERY - 1) == 0:
                self.points.append((ZERO_GUESS + side * QUIET_SPREAD, 0, False))
                side = -side
            self.points.append(point)
        self.points += [(ZERO_GUESS + side * QUIET_SPREAD, 0, False),
                        (ZERO_GUESS - side * QUIET_SPREAD, 0, False)]


# DECK

def code_sources(vdd, band, fine, rises, codes, enables, t_stop, spacing=SPACING):
    """Complemented code inputs; strength and inj_en step half-way between reference edges."""
    lines = ["* CODES"]
    for name, value, width in (("band_b", band, 5), ("fine_b", fine, 8)):
        for i, bit in enumerate(deck.bits(value, width)):
            lines.append(f"v{name}{i} {name}{i} 0 {0 if bit else vdd}")

    def stepped(name, levels):
        points = [(0.0, levels[0])]
        for rise, level in zip(rises[1:], levels[1:]):
            if level != points[-1][1]:
                change = rise - spacing / 2
                points += [(change, points[-1][1]), (change + CODE_EDGE, level)]
        points.append((t_stop, points[-1][1]))
        pwl = " ".join(f"{time:.6e} {level:.4f}" for time, level in points)
        lines.append(f"v{name} {name} 0 PWL({pwl})")

    for i in range(4):
        stepped(f"str_b{i}", [0.0 if (code >> i) & 1 else vdd for code in codes])
    stepped("inj_en_b", [0.0 if enable else vdd for enable in enables])
    for k in range(8):
        lines.append(f"vseld_b{k} seld_b{k} 0 {0 if k == POINTER else vdd}")
    lines.append(f"vrst_b rst_b 0 {vdd}")
    return "\n".join(lines) + "\n"


def run_deck(env, band, fine, rises, codes, enables, t_stop, tag, spacing=SPACING, high=REF_HIGH):
    run = env["dir"]
    vdd = env["vdd"]
    text = deck.deck_head(env, f"injection kick, band {band} fine {fine}")
    text += deck.top_instance()
    text += deck.reference(vdd, rises, t_stop, high=high)
    text += code_sources(vdd, band, fine, rises, codes, enables, t_stop, spacing)
    text += deck.ring_kick(vdd, band, fine)
    vectors = [f"v(xtop.ph{POINTER})", f"v(xtop.ph{POINTER + 4})", "v(tsam)", f"v(snap{POINTER})",
               f"v(xtop.ig{POINTER})", "v(xtop.xinjgen.b1)", "v(xtop.xinjgen.a5)", "v(refb)"]
    text += deck.control(run / f"{tag}.txt", vectors, t_stop, T_STEP_MAX)
    path = run / f"{tag}.sp"
    path.write_text(text)
    wave, cpu = deck.ngspice(path, run / f"{tag}.log", t_stop, run / f"{tag}.txt")
    return wave, cpu


# MEASUREMENT

def edge_times(wave, vdd):
    t = wave["time"]
    ring = crossings_diff(t, wave[f"v(xtop.ph{POINTER})"], wave[f"v(xtop.ph{POINTER + 4})"], "rise")
    tsam = crossings(t, wave["v(tsam)"], vdd / 2, "rise")
    return ring, tsam


def pulse_table(ring, tsam, rises, snap_at):
    """Error e, phase before, and snapshot for every reference edge.

    e is the tsam edge minus the nearest ring crossing. The phase before is the crossing one
    period ahead of that crossing, which no pulse has reached yet.
    """
    ring = np.asarray(ring, dtype=float)
    rows = []
    for index, rise in enumerate(rises):
        after = tsam[(tsam > rise) & (tsam < rise + SPACING / 2)]
        if after.size != 1:
            raise MeasureError(f"{after.size} tsam edges after the reference edge at {rise * 1e9:.3f} ns")
        sample = after[0]
        nearest = int(np.argmin(np.abs(ring - sample)))
        if nearest < 1 or nearest + 1 >= ring.size:
            raise MeasureError(f"no ring crossings around the tsam edge at {sample * 1e9:.3f} ns")
        rows.append((sample - ring[nearest], ring[nearest - 1], sample, snap_at(index)))
    return np.array(rows)


def crossing_near(ring, expected, period):
    """The ring crossing within a quarter period of where it was placed."""
    ring = np.asarray(ring, dtype=float)
    if ring.size == 0:
        raise MeasureError("no ring crossings")
    nearest = ring[np.argmin(np.abs(ring - expected))]
    if not abs(nearest - expected) < period / 4:
        raise MeasureError(f"no ring crossing within a quarter period of {expected * 1e9:.4f} ns")
    return float(nearest)


def kicks_from_phases(before, times, period, quiet, snaps):
    """Kick of every edge but the last, from the phase before it and the next one.

    A pulse that advances the ring makes the next phase early against the quiet advance of
    whole periods, which raises e, so the kick is positive. quiet is a mask of edges with
    injection off. The ring's period still drifts slowly after the start (the floating plates
    of the off bank switches settle), and the sampler's kickback follows its decision, so the
    quiet step is fitted as a quadratic in time plus a term for the snapshot, and that fit is
    the reference for every edge.
    """
    return joined_kicks([(before, times, quiet, snaps)], period)[0]


def joined_kicks(runs, period):
    """kicks_from_phases over several runs from the same start, (before, times, quiet, snaps) each,
    with one quiet reference fitted over the quiet edges of them all, because the drift and the
    kickback belong to the ring and not to the run."""
    steps, stamps, masks, decisions = [], [], [], []
    for before, times, quiet, snaps in runs:
        before = np.asarray(before, dtype=float)
        times = np.asarray(times, dtype=float)
        if before.size < 2 or times.size != before.size or len(quiet) != before.size or len(snaps) != before.size:
            raise MeasureError("fewer than two reference edges, or edge times that do not match them")
        if np.any(np.diff(before) <= 0):
            raise MeasureError("ring phases are not increasing")
        spans = np.diff(before)
        steps.append(np.round(spans / period) * period - spans)
        stamps.append(times)
        masks.append(np.asarray(quiet[:-1], dtype=bool))
        decisions.append(np.asarray(snaps[:-1], dtype=float))
    last = max(float(times[-1]) for _, times, _, _ in runs)
    sizes = np.cumsum([step.size for step in steps])[:-1]
    step = np.concatenate(steps)
    scale = np.concatenate([times[:-1] for times in stamps]) / max(last, 1e-30)
    quiet = np.concatenate(masks)
    snaps = np.concatenate(decisions)
    columns = [np.ones_like(scale)]
    if 0 < snaps[quiet].sum() < quiet.sum():
        columns.append(snaps)
    # a short run takes the drift as a straight line, or not at all
    for power in (1, 2):
        if quiet.sum() > len(columns) + 1:
            columns.append(scale ** power)
    terms = np.column_stack(columns)
    if quiet.sum() < terms.shape[1] + 1:
        raise MeasureError(f"{quiet.sum()} edges with injection off, too few for the quiet reference")
    fit, *_ = np.linalg.lstsq(terms[quiet], step[quiet], rcond=None)
    return np.split(step - terms @ fit, sizes)


def zero_crossing(errors, kicks):
    """e where the kick changes sign from positive to negative, between the two points either side."""
    order = np.argsort(errors)
    zero, _ = kick_zero_and_beta(np.asarray(errors, dtype=float)[order], np.asarray(kicks, dtype=float)[order])
    return zero


def near_zero(errors, kicks, fit):
    """Number of points within fit of the kick zero."""
    guess = zero_crossing(errors, kicks)
    return int(np.sum(np.abs(np.asarray(errors, dtype=float) - guess) <= fit))


def zero_and_slope(errors, kicks, fit):
    """Kick zero (e) and slope from the points within fit of the only sign change."""
    guess = zero_crossing(errors, kicks)
    errors = np.asarray(errors, dtype=float)
    kicks = np.asarray(kicks, dtype=float)
    near = np.abs(errors - guess) <= fit
    if near.sum() < 2:
        raise MeasureError("fewer than two points near the kick zero")
    slope, intercept = np.polyfit(errors[near], kicks[near], 1)
    if slope >= 0:
        raise MeasureError("the kick does not restore near its zero")
    return -intercept / slope, slope


def sampler_flip(errors, snaps):
    """e at which the snapshot changes from 0 (ring late) to 1 (ring early), and the gap it lies in."""
    errors = np.asarray(errors, dtype=float)
    snaps = np.asarray(snaps)
    if not np.all((snaps == 0) | (snaps == 1)):
        raise MeasureError("snapshot values must be 0 or 1")
    low, high = errors[snaps == 0], errors[snaps == 1]
    if low.size == 0 or high.size == 0:
        raise MeasureError("the snapshot never changes over the measured errors")
    if low.max() > high.min():
        raise MeasureError(f"snapshot is not monotonic in e ({low.max() * 1e12:.2f} ps reads 0, "
                           f"{high.min() * 1e12:.2f} ps reads 1)")
    return 0.5 * (low.max() + high.min()), high.min() - low.max()


def decision_flip(errors, snaps, enabled):
    """Sampler flip over every edge, or over the kicked edges alone when the quiet ones disagree."""
    try:
        return sampler_flip(errors, snaps)
    except MeasureError:
        return sampler_flip(errors[enabled], snaps[enabled])


def restoring_everywhere(errors, kicks, zero, margin):
    """True when every kick farther than margin from the zero has the sign opposite to e - zero."""
    errors = np.asarray(errors, dtype=float)
    kicks = np.asarray(kicks, dtype=float)
    far = np.abs(errors - zero) > margin
    if not far.any():
        raise MeasureError("no point away from the kick zero")
    return bool(np.all(np.sign(kicks[far]) == -np.sign(errors[far] - zero)))


def frequency_shift(kicks, f_ring):
    """Ring frequency change from the largest kick, as if it came every reference period."""
    kicks = np.asarray(kicks, dtype=float)
    if kicks.size == 0:
        raise MeasureError("no kicks to take a frequency shift from")
    return float(np.max(np.abs(kicks))) / deck.T_REF * f_ring


# RUNS

def pilot(env, band, fine):
    """Quiet reference edges only: the ring period with the reference running and the refb-to-tsam delay."""
    vdd = env["vdd"]
    rises = [FIRST_EDGE] + [QUIET_FIRST + SPACING * i for i in range(QUIET_EDGES)]
    t_stop = rises[-1] + SPACING
    wave, cpu = run_deck(env, band, fine, rises, [0] * len(rises), [False] * len(rises), t_stop, "pilot")
    ring, tsam = edge_times(wave, vdd)
    table = pulse_table(ring, tsam, rises[1:], lambda index: 0)
    steps = np.diff(table[:, 1])
    cycles = np.round(steps * F_TARGET)
    period = steps.sum() / cycles.sum()
    cycles = int(cycles[-1])
    delay = float(np.mean(table[:, 2] - np.array(rises[1:])))
    refb = crossings(wave["time"], wave["v(refb)"], vdd / 2, "rise")
    refb_tsam = float(np.mean([sample - refb[refb < sample][-1] for sample in table[:, 2]]))
    return {"period": period, "cycles": cycles, "delay": delay, "refb_tsam": refb_tsam, "last": table[-1],
            "rises": rises, "t_stop": t_stop}, cpu


# The kick deck starts from the same ring state as the preset's timing run, so a kick run can be
# placed from that run's crossings in place of a pilot. The quiet step still settles after the
# start with a time constant of about 1 ns (ss read -0.52, -0.24 and +0.05 ps at 0.8, 1.55 and
# 4.6 ns), so the pilot's quiet edges still open the run and are left out of the table.
SETTLE_EDGES = [FIRST_EDGE] + [QUIET_FIRST + SPACING * i for i in range(QUIET_EDGES)]
KICK_FIRST = SETTLE_EDGES[-1] + SPACING      # first plan edge


def start_from_preset(preset):
    """Stand-in for the pilot, taken from the preset's timing run and its f_ring."""
    period = 1 / preset.f_ring
    ring = np.asarray(preset.ring, dtype=float)
    settled = ring[ring >= blocks.FIRST_SETTLE]
    if settled.size == 0:
        raise BenchError("the preset timing run has no ring crossing after the start-up")
    cycles = int(round(SPACING / period))
    # kick_run adds whole periods to this crossing until the first edge lands after KICK_FIRST
    target = KICK_FIRST + preset.tsam_delay - (cycles + 2) * period
    anchor = settled[0] + period * np.floor((target - settled[0]) / period)
    return {"period": period, "cycles": cycles, "delay": preset.tsam_delay,
            "refb_tsam": preset.tsam_delay - preset.refb_delay, "last": (np.nan, anchor),
            "rises": list(SETTLE_EDGES)}


def place(plan, start, short=False):
    """Reference edges, strength codes and enables of a kick run: the start's quiet edges, then one
    edge for each plan point, placed by predicting the ring's crossings."""
    period, cycles, delay = start["period"], start["cycles"], start["delay"]
    spacing = SHORT_SPACING if short else SPACING
    if short:
        cycles = int(round(SHORT_SPACING / period))
    rises = list(start["rises"])
    codes = [0] * len(rises)
    enables = [False] * len(rises)
    # next crossing after the pilot's last tsam, one period after its phase-before crossing
    crossing = start["last"][1] + period
    last_rise = rises[-1]
    late = False
    for aim, code, enable in plan.points:
        turns = cycles + 1 if short and late else cycles
        last_rise += spacing * turns / cycles
        crossing += turns * period
        late = aim > LATE_EDGE
        while crossing - aim - delay < last_rise - period / 2:
            crossing += period
        rise = crossing + aim - delay
        rises.append(rise)
        codes.append(code)
        enables.append(enable)
        last_rise = rise
        if enable and code:
            # a restoring kick moves the crossing toward the tsam edge
            crossing += BETA_GUESS * SPAN_GUESS * np.tanh((aim - ZERO_GUESS) / SPAN_GUESS)
    return rises, codes, enables


def run_plan(env, band, fine, plan, start, tag, short=False):
    """Runs the start's quiet edges and then one edge for each plan point, placed by prediction,
    and returns the table of the run before its kicks are taken. With short, the plan's edges
    follow at SHORT_SPACING.

    The table's rows run from the first plan edge to the last, whose phase before closes the
    kick of the edge ahead of it. A plan with an open end stops half a period after that phase,
    before the last edge's own reference edge, and reads it at the placed crossing.
    """
    vdd = env["vdd"]
    period, delay = start["period"], start["delay"]
    spacing, high = (SHORT_SPACING, SHORT_HIGH) if short else (SPACING, REF_HIGH)
    rises, codes, enables = place(plan, start, short)
    if plan.open_end:
        expected = rises[-1] + delay - plan.points[-1][0] - period
        t_stop = expected + period / 2
    else:
        t_stop = rises[-1] + spacing
    wave, cpu = run_deck(env, band, fine, rises, codes, enables, t_stop, tag, spacing, high)
    ring, tsam = edge_times(wave, vdd)
    t = wave["time"]
    snap_wave = wave[f"v(snap{POINTER})"]

    def snap_at(index):
        # read just before the next edge, because a decision near the crossing regenerates slowly
        edge = 1 + index
        when = (rises[edge + 1] if short and edge + 1 < len(rises) else rises[edge] + spacing) - 0.05e-9
        return float(snap_wave[min(np.searchsorted(t, when), t.size - 1)] > vdd / 2)

    # the pilot's edges are left out, because the ring is still starting then
    first = len(start["rises"])
    measured = rises[first:-1] if plan.open_end else rises[first:]
    table = pulse_table(ring, tsam, measured, lambda index: snap_at(index + first - 1))
    if plan.open_end:
        table = np.vstack([table, [np.nan, crossing_near(ring, expected, period), rises[-1] + delay, 0.0]])
    opens = crossings(t, wave["v(xtop.xinjgen.b1)"], vdd / 2, "rise")
    closes = crossings(t, wave["v(xtop.xinjgen.a5)"], vdd / 2, "fall")
    windows = [closes[closes > rise][0] - opens[opens > rise][0] for rise in rises[first:-1]]
    gate = wave[f"v(xtop.ig{POINTER})"]
    peaks = np.array([gate[(t > rise) & (t < rise + SPACING / 2)].max() for rise in rises[first:-1]])
    return {"errors": table[:-1, 0], "snaps": table[:-1, 3], "codes": np.array(codes[first:-1]),
            "enabled": np.array(enables[first:-1]), "peaks": peaks, "windows": np.array(windows),
            "before": table[:, 1], "times": table[:, 2], "quiet": ~np.array(enables[first:]),
            "decisions": table[:, 3], "refb_tsam": start["refb_tsam"], "delay": delay, "period": period,
            "t_stop": t_stop}, cpu


def kick_run(env, band, fine, plan, start, tag="kicked", short=False):
    """One run of a plan (run_plan) and its kicks."""
    result, cpu = run_plan(env, band, fine, plan, start, tag, short)
    kicks = kicks_from_phases(result["before"], result["times"], result["period"], result["quiet"],
                              result["decisions"])
    return dict(result, kicks=kicks, window=float(np.mean(result["windows"]))), cpu


# PARALLEL RUNS

def split_plan(plan, second):
    """Cuts a closed plan into two runs that together measure the same edges, the second run
    taking the last `second` of them.

    The first run takes the second run's first point as its open end, and the second run the
    plan's own closing edge, so that every edge keeps the edge that followed it, up to the phase
    before. The first run is the plan's own run up to that point, edge for edge. The second run's
    edges land closer to their aims, because they no longer carry the placement error of the kicks
    ahead of them.
    """
    if plan.open_end:
        raise BenchError("a plan with an open end cannot be split")
    measured = len(plan.points) - 1
    if not 0 < second < measured:
        raise BenchError(f"{measured} measured edges cannot give {second} to a second run")
    cut = measured - second
    parts = []
    for points in (plan.points[:cut + 1], plan.points[cut:]):
        part = Plan([])
        part.points = points
        part.open_end = True
        parts.append(part)
    return parts


def kick_runs(env, band, fine, plan, start, tag, second, short=False):
    """kick_run of a plan cut into two runs (split_plan) that go in parallel from the same start,
    their tables joined in plan order over one quiet reference; the CPU and wall seconds of each run."""
    parts = split_plan(plan, second)

    def timed(index, part):
        began = time.monotonic()
        result, cpu = run_plan(env, band, fine, part, start, f"{tag}_{index}", short)
        return result, cpu, time.monotonic() - began

    with ThreadPoolExecutor(max_workers=len(parts)) as pool:
        jobs = [pool.submit(timed, index, part) for index, part in enumerate(parts)]
        done = [job.result() for job in jobs]
    results = [result for result, _, _ in done]
    kicks = joined_kicks([(result["before"], result["times"], result["quiet"], result["decisions"])
                          for result in results], start["period"])
    joined = {key: np.concatenate([result[key] for result in results])
              for key in ("errors", "snaps", "codes", "enabled", "peaks", "windows")}
    joined.update(kicks=np.concatenate(kicks), window=float(np.mean(joined["windows"])),
                  refb_tsam=start["refb_tsam"], delay=start["delay"], period=start["period"],
                  t_stop=sum(result["t_stop"] for result in results))
    return joined, [cpu for _, cpu, _ in done], [wall for _, _, wall in done]


def kick_at(env, band, fine, strength, offsets_s, log=None):
    """Kick (s) at each phase error e (s), the delay from a refb edge to tsam, and the e at which
    the snapshot flips."""
    deck.prepare(env["dir"], logic=False)
    began = time.monotonic()
    start, cpu = pilot(env, band, fine)
    pilot_wall = time.monotonic() - began
    plan = Plan([(offset, strength, True) for offset in offsets_s])
    result, cpus, walls = kick_runs(env, band, fine, plan, start, f"kick_at_{strength}", SECOND_RUN)
    if log:
        log(f"kick pilot {cpu / 60:.2f} CPU minutes, {pilot_wall / 60:.2f} wall minutes; kick runs "
            + ", ".join(f"{cpu / 60:.2f}" for cpu in cpus) + " CPU minutes, "
            + ", ".join(f"{wall / 60:.2f}" for wall in walls) + " wall minutes")
    # edges land within a few ps of their aim, so the measured curve is read at the offsets asked for
    kicked = result["enabled"]
    order = np.argsort(result["errors"][kicked])
    errors, kicks = result["errors"][kicked][order], result["kicks"][kicked][order]
    flip, _ = decision_flip(result["errors"], result["snaps"], kicked)
    return np.interp(np.asarray(offsets_s, dtype=float), errors, kicks), result["refb_tsam"], flip


def default_plan(strength, others):
    near = [(ZERO_GUESS - NEAR, strength, True), (ZERO_GUESS + NEAR, strength, True)]
    curve = sorted((x * 1e-12 for x in CURVE_AIM_PS), key=lambda x: (abs(x - ZERO_GUESS), x))
    points = near + [(x, strength, True) for x in curve]
    for code in others:
        spread = CODE0 if code == 0 else OTHER
        points += [(ZERO_GUESS - spread, code, True), (ZERO_GUESS + spread, code, True)]
    return Plan(points)


def main(corner=None):
    env = deck.environment() if corner is None else deck.standalone_environment(corner, ROOT / "build/kick" / corner)
    run = env["dir"]
    deck.prepare(run, logic=False)
    simulated = 0.0

    def log(text):
        print(text, flush=True)

    preset = blocks.find_preset(env, F_TARGET, log)
    band, fine, strength = preset.band, preset.fine, preset.strength
    cpu_total = preset.cpu
    others = [0]
    start, cpu = pilot(env, band, fine)
    cpu_total += cpu
    kick_cpu = cpu
    simulated += start["t_stop"]
    plan = default_plan(strength, others)
    result, cpu = kick_run(env, band, fine, plan, start)
    cpu_total += cpu
    kick_cpu += cpu
    simulated += result["t_stop"]
    errors, kicks, snaps, codes, enabled = (result[k] for k in ("errors", "kicks", "snaps", "codes", "enabled"))

    # A zero far from the guess (ss at -40 C put it near -21 ps) leaves too few points for the
    # slope, so a second run places more points either side of the zero that the first one found.
    nominal = enabled & (codes == strength)
    if near_zero(errors[nominal], kicks[nominal], ZERO_FIT) < 2:
        zero = zero_crossing(errors[nominal], kicks[nominal])
        log(f"kick zero near {zero * 1e12:.1f} ps, refined by a second run")
        start, cpu = pilot(env, band, fine)
        cpu_total += cpu
        kick_cpu += cpu
        simulated += start["t_stop"]
        # six points, so that the run also holds enough quiet edges for its own reference
        refine = Plan([(zero + side * NEAR * scale, strength, True) for scale in (1, 2, 0.5) for side in (-1, 1)])
        extra, cpu = kick_run(env, band, fine, refine, start, tag="refined")
        cpu_total += cpu
        kick_cpu += cpu
        simulated += extra["t_stop"]
        errors, kicks, snaps, codes, enabled, peaks = (
            np.concatenate([result[k], extra[k]]) for k in ("errors", "kicks", "snaps", "codes", "enabled", "peaks"))
        result = dict(result, peaks=peaks)

    log("code  e_ps  kick_ps  snap")
    for e, k, s, c, on in zip(errors, kicks, snaps, codes, enabled):
        log(f"{c if on else '-':>4} {e * 1e12:7.2f} {k * 1e12:8.3f} {int(s)}")

    nominal = enabled & (codes == strength)
    zero, slope = zero_and_slope(errors[nominal], kicks[nominal], ZERO_FIT)
    # edges with injection off are sampler decisions too, and narrow the gap
    flip, gap = decision_flip(errors, snaps, enabled)
    order = np.argsort(errors[nominal])
    curve_e, curve_k = errors[nominal][order], kicks[nominal][order]

    print(f"band = {band}")
    print(f"fine = {fine}")
    print(f"ring_freq_ghz = {1e-9 / result['period']:.4f}")
    print(f"refb_tsam_ps = {result['refb_tsam'] * 1e12:.2f}")
    print(f"window_fraction = {result['window'] / result['period']:.3f}")
    print(f"pulse_peak_v = {result['peaks'][nominal].max():.3f}")
    print(f"strength = {strength}")
    print(f"kick_zero_ps = {zero * 1e12:.2f}")
    print(f"sampler_flip_ps = {flip * 1e12:.2f}")
    print(f"sampler_gap_ps = {gap * 1e12:.2f}")
    print(f"beta = {-slope:.4f}")
    print(f"tsam_skew_ps = {(flip - zero) * 1e12:.2f}")
    print(f"beta_str_{strength} = {-slope:.4f}")
    print(f"tsam_skew_str_{strength}_ps = {(flip - zero) * 1e12:.2f}")
    for code in others:
        mine = enabled & (codes == code)
        fit = np.polyfit(errors[mine], kicks[mine], 1)
        print(f"beta_str_{code} = {-fit[0]:.4f}")
    code0 = enabled & (codes == 0)
    shift = frequency_shift(kicks[code0], 1 / result["period"])
    print(f"code0_shift_mhz = {shift / 1e6:.3f}")
    for offset in CURVE_PS:
        name = f"{'m' if offset < 0 else 'p'}{abs(offset)}" if offset else "0"
        print(f"kick_{name}_ps = {np.interp(offset * 1e-12, curve_e, curve_k) * 1e12:.3f}")
    print(f"cpu_s_per_ns = {kick_cpu / (simulated * 1e9):.1f}")
    print(f"cpu_min = {cpu_total / 60:.2f}")

    # judged from -30 to +30 ps, with the ends read from the curve, because an end point can land
    # beyond 30 ps where the kick fades toward the opposite crossing
    if curve_e.min() > -SPAN_JUDGED or curve_e.max() < SPAN_JUDGED:
        log("kick: error: the curve does not reach 30 ps on both sides")
        return 1
    inside = np.abs(curve_e) < SPAN_JUDGED
    judged_e = np.concatenate([[-SPAN_JUDGED], curve_e[inside], [SPAN_JUDGED]])
    judged_k = np.interp(judged_e, curve_e, curve_k)
    pulls = restoring_everywhere(judged_e, judged_k, zero, 2e-12)
    if not pulls:
        log("kick: error: the curve does not pull toward the crossing from both sides out to 30 ps")
        return 1
    return 0


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="kick curve on the reduced deck; make kick-bench runs it outside sign-off")
    parser.add_argument("--corner", help="run at this corner of the limits, not under signoff")
    args = parser.parse_args()
    try:
        sys.exit(main(args.corner))
    except (BenchError, MeasureError) as error:
        print(f"kick: error: {error}", file=sys.stderr)
        sys.exit(1)
