#!/usr/bin/env python3
"""Prescaler state bench: tsam stepped through a whole prescaler cycle on the real ring."""
import argparse
import math
import os
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import blocks, deck  # noqa: E402
from benches.deck import BenchError  # noqa: E402
from tools.edges import crossings, crossings_diff  # noqa: E402

LIMITS = ROOT / "signoff/ricochet.limits.toml"
CELLS = ["ring", "sampler", "divider", "outbuf", "injector"]
STEP = 5e-12
TIE = 2.5e-12                # tsam this close to a ring edge may read the count on either side of it
GAP_LIMIT = 1.2 * STEP
EXTRA_STEPS = 6              # beyond one prescaler cycle, against a small error in the measured period
T_STEP_MAX = 2e-12
RESET_NEAR = 0.8e-9          # first reset release, moved to the middle of a low half of ph0
RESET_AGAIN = 0.4e-9         # second reset pulse after the sweep
PROBE_HOLD = 1.0e-9          # probe run: reset held to here, then the divider runs
PROBE_RUN = 3.0e-9
PROBE_SETTLE = 0.5e-9        # left out of the running period after the probe's release
RESTART_PERIODS = 2.5        # restart read, half way between the third and fourth edges after the release
PHASE_SLACK = 2              # eighths between the corrected phase and the ring's own, a count error is 8
LEAD_STEP = 1e-12            # refb lead scan for the capture margin
LEAD_SPAN = 3                # periods; the count that the phase detector reads stepped at least two ring edges back
SOURCE_EDGE = 20e-12
TSAM_IMPEDANCE = 100         # ohm, into the bench's copy of the tsam buffer

# Fastest settings of the band search (fine at mid-scale) and beyond, from the reduced deck:
# ff band 8 runs at 6.85 GHz at fine 128 and 7.12 GHz at fine 0, ss band 0 at 5.12 and 5.62 GHz.
SETTINGS = {"ss": (0, 0), "ff": (8, 0), "tt": (4, 0)}


# CORNERS

def crossing(settings):
    """NAME=VALUE strings as a dict of floats, in the order given."""
    values = {}
    for setting in settings or []:
        key, sep, text = setting.partition("=")
        key = key.strip()
        try:
            value = float(text)
        except ValueError:
            value = math.nan
        if not sep or not key or not math.isfinite(value):
            raise BenchError(f"--at {setting!r}: expected NAME=NUMBER")
        if key in values:
            raise BenchError(f"--at {key} is given twice")
        values[key] = value
    return values


def crossing_label(name, at):
    return "_".join([name] + [f"{key}_{value:g}" for key, value in (at or {}).items()])


def corner_env(name, run, at=None):
    limits = tomllib.loads(LIMITS.read_text())
    corners = {corner["name"]: corner for corner in limits["corner"]}
    if name not in corners:
        raise BenchError(f"corner {name} is not in {LIMITS.name}")
    corner = dict(corners[name])
    corner["params"] = dict(corner["params"])

    # crossing on top of the named corner
    for key, value in (at or {}).items():
        if key in ("vdd", "temp"):
            corner[key] = value
        elif key in corner["params"]:
            corner["params"][key] = value
        else:
            raise BenchError(f"--at {key}: not vdd, temp or a corner parameter "
                             f"({', '.join(corner['params'])})")
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise BenchError("PDK_ROOT is not set")
    card = Path(pdk) / f"asap7/models/ngspice/7nm_{corner['process'].upper()}.pm"
    if not card.is_file():
        raise BenchError(f"{card}: no model card")
    params = " ".join(f"{key}={value}" for key, value in corner["params"].items())
    return {
        "dir": run,
        "vdd": corner["vdd"],
        "corner": name,
        "temp": corner["temp"],
        "header": f".include {card}\n.temp {corner['temp']}\n.param vdd={corner['vdd']} {params}\n"
                  f".include {ROOT / 'circuits/wire_loads.sp'}",
        "netlist": "\n".join(f".include {ROOT / 'circuits' / cell}.sp" for cell in
                             ["refbuf", "injgen", "gating", "retime", "injector", "ring", "sampler",
                              "divider", "outbuf"]),
    }


# DECK

def off_plates(band, fine):
    plates = [f"xring.b{k}_{bit}" for bit in range(5) if not (band >> bit) & 1 for k in range(8)]
    plates += [f"xring.f{k}_{bit}" for bit in range(8) if not (fine >> bit) & 1 for k in range(8)]
    return plates


def pwl(points):
    return "PWL(" + " ".join(f"{time:.6e} {level:.4f}" for time, level in points) + ")"


def pulses(vdd, rises, high, t_stop):
    points = [(0.0, 0.0)]
    for rise in rises:
        for time, level in ((rise, 0.0), (rise + SOURCE_EDGE, vdd),
                            (rise + high, vdd), (rise + high + SOURCE_EDGE, 0.0)):
            points.append((time, level))
    points.append((t_stop, 0.0))
    return pwl(points)


def build(env, band, fine, tsam_rises, tsam_high, resets, t_stop, tag):
    vdd = env["vdd"]
    codes = [("band", band, 5), ("fine", fine, 8)]
    rst_points = [(0.0, vdd)]
    for start, end in resets:
        if start > 0:
            rst_points += [(start, 0.0), (start + SOURCE_EDGE, vdd)]
        rst_points += [(end, vdd), (end + SOURCE_EDGE, 0.0)]
    rst_points.append((t_stop, 0.0))
    lines = [deck.deck_head(env, f"prescaler state, {env['corner']}")]
    lines += [
        "* BLOCKS ON THE RING",
        "xring ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 band0 band1 band2 band3 band4",
        "+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 vdda 0 ring",
        "xinjector 0 0 0 0 0 0 0 0 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 0 injector",
        "xsampler tsam ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 snap0 snap1 snap2 snap3 snap4 snap5 snap6 snap7"
        " vdda 0 sampler",
        "xdivider ph0 tsam rst pre1 spre0 spre1 vddd 0 divider",
        "xoutbuf ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 clkout vddd 0 outbuf",
        "cclkout clkout 0 20f",
        "",
        "* LOGIC INPUTS",
        "* 0.5 fF stands for the D pin of a kit flop.",
    ]
    lines += [f"cl_{node} {node} 0 0.5f" for node in
              ["pre1", "spre0", "spre1"] + [f"snap{k}" for k in range(8)]]
    lines += ["", "* OFF PLATES", "* Off bank plates start where their bias settles them, so the period holds from the start."]
    lines += [f".ic v({plate})={deck.plate_rest('xtop.' + plate, vdd):.4f}" for plate in off_plates(band, fine)]
    lines += ["", "* STATIC CODES"]
    for name, value, width in codes:
        for bit in range(width):
            level = vdd if (value >> bit) & 1 else 0
            lines += [f"v{name}{bit} {name}s{bit} 0 {level}", f"r{name}{bit} {name}s{bit} {name}{bit} 1k"]
    lines += [
        "",
        "* TSAM",
        "* A copy of the injection generator's tsam buffer: 2 fins into 6 fins.",
        f"vtsam tsamsrc 0 {pulses(vdd, tsam_rises, tsam_high, t_stop)}",
        f"rtsam tsamsrc tsamin {TSAM_IMPEDANCE}",
        "Ntsambp tsamb tsamin vdda vdda pmos_lvt l=20n nfin=2",
        "Ntsambn tsamb tsamin 0 0 nmos_lvt l=20n nfin=2",
        "Ntsamp tsam tsamb vdda vdda pmos_lvt l=20n nfin=6",
        "Ntsamn tsam tsamb 0 0 nmos_lvt l=20n nfin=6",
        "ctsam tsam 0 {1f*cfac*wire}",
        "",
        "* RESET",
        "* The logic's kit inverter has about 200 ohm of drive.",
        f"vrst rstsrc 0 {pwl(rst_points)}",
        "rrst rstsrc rst 200",
        "",
        # same travelling-wave start as the shared ring kick, on this deck's node names
        f".ic v(vdda)={vdd} v(vddd)={vdd} "
        + " ".join(f"v(ph{k})={level:.4f}" for k, level in
                   enumerate([vdd / 2, 0, 0, 0, vdd / 2, vdd, vdd, vdd])),
    ]
    wr = env["dir"] / f"divider_{tag}.txt"
    lines.append(deck.control(wr, ["v(ph0)", "v(ph4)", "v(tsam)", "v(rst)", "v(pre1)", "v(spre0)", "v(spre1)"]
                              + [f"v(snap{k})" for k in range(8)], t_stop, T_STEP_MAX))
    path = env["dir"] / f"divider_{tag}.sp"
    path.write_text("\n".join(lines))
    return path, wr


# ANALYSIS

def ring_edges(wave):
    return crossings_diff(wave["time"], wave["v(ph0)"], wave["v(ph4)"], "rise")


def compare(edges, tsam, states, released):
    """Sampled states against the count of ring edges between the reset release and each tsam edge.

    Returns one row per tsam edge: (tsam time, phase in the prescaler cycle, expected S, read S).
    """
    edges = np.asarray(edges, dtype=float)
    tsam = np.asarray(tsam, dtype=float)
    if tsam.size == 0 or tsam.size != len(states):
        raise BenchError(f"{tsam.size} tsam edges for {len(states)} states")
    if not (np.all(np.isfinite(edges)) and np.all(np.isfinite(tsam)) and np.isfinite(released)):
        raise BenchError("a ring edge, tsam edge or release time is not a number")
    rows = []
    after = edges[edges > released]
    if after.size == 0:
        raise BenchError("no ring edge after the reset release")
    for time, state in zip(tsam, states):
        count = int(np.searchsorted(after, time))
        # phase from the edge that made the count a multiple of 4
        zero = count - count % 4 - 1
        phase = time - after[zero] if zero >= 0 else None
        rows.append((time, phase, count % 4, state))
    return rows


def running_period(edges, start, least=8):
    """Median ring period from the edges after start."""
    edges = np.asarray(edges, dtype=float)
    if not (np.all(np.isfinite(edges)) and np.isfinite(start)):
        raise BenchError("a ring edge or the start time is not a number")
    after = edges[edges > start]
    if after.size < least:
        raise BenchError(f"{after.size} ring edges after {start * 1e9:.3f} ns, {least} needed for the period")
    steps = np.diff(after)
    if np.any(steps <= 0):
        raise BenchError("ring edges are not in time order")
    return float(np.median(steps))


def phase_gap(phases, cycle):
    """Largest hole in the prescaler cycle that the sampled phases leave, wrapping at the cycle."""
    phases = np.asarray([phase for phase in phases if phase is not None], dtype=float)
    if phases.size < 2 or not np.all(np.isfinite(phases)) or not cycle > 0:
        raise BenchError(f"{phases.size} phases for a cycle of {cycle}: no gap to measure")
    if np.any(phases < 0):
        raise BenchError("a phase is negative")
    phases = np.sort(phases % cycle)
    return float(np.max(np.diff(np.concatenate([phases, [phases[0] + cycle]]))))


def judge(rows, edges, tie=TIE):
    """Mismatched rows split into ties and errors.

    A mismatch is a tie only when tsam lies within tie of a ring edge and S is one of the two counts
    on either side of that edge. Any other mismatch is an error.
    """
    edges = np.asarray(edges, dtype=float)
    if edges.size == 0 or not np.all(np.isfinite(edges)):
        raise BenchError("no ring edges to judge the reads against")
    ties, errors = [], []
    for row in rows:
        time, _, expected, state = row
        if state == expected:
            continue
        near = edges[np.argmin(np.abs(edges - time))]
        counted = expected if time > near else (expected + 1) % 4
        if abs(time - near) <= tie and state in (counted, (counted - 1) % 4):
            ties.append(row)
        else:
            errors.append(row)
    return ties, errors


def read_states(wave, tsam, ends, vdd):
    """S just before each end, and the last time that it moved after its tsam edge."""
    time = wave["time"]
    tsam = np.asarray(tsam, dtype=float)
    ends = np.asarray(ends, dtype=float)
    if tsam.size == 0 or tsam.size != ends.size:
        raise BenchError(f"{tsam.size} tsam edges for {ends.size} read times")
    if not (np.all(np.isfinite(tsam)) and np.all(np.isfinite(ends)) and np.isfinite(vdd)):
        raise BenchError("a tsam edge, read time or supply is not a number")
    for name in ("spre0", "spre1"):
        if not np.all(np.isfinite(wave[f"v({name})"])):
            raise BenchError(f"v({name}) holds a sample that is not a number")
    high = {name: wave[f"v({name})"] > vdd / 2 for name in ("spre0", "spre1")}
    states, settle = [], []
    for start, end in zip(tsam, ends):
        at = np.searchsorted(time, end - 10e-12)
        states.append(2 * int(high["spre1"][at]) + int(high["spre0"][at]))
        window = (time > start) & (time < end - 10e-12)
        moved = 0.0
        for name in high:
            bits = high[name][window]
            changes = np.flatnonzero(bits[1:] != bits[:-1])
            if changes.size:
                moved = max(moved, time[window][changes[-1] + 1] - start)
        settle.append(moved)
    return states, settle


# COUNT CORRECTION
# The functions below follow rtl/phase_detector.sv and rtl/pre_counter.sv bit for bit.

def read_snapshots(wave, ends, vdd):
    """Snapshot bits snap0 to snap7 10 ps before each end."""
    time = wave["time"]
    ends = np.asarray(ends, dtype=float)
    if ends.size == 0 or not (np.all(np.isfinite(ends)) and np.isfinite(vdd)):
        raise BenchError("no read time, or a read time or supply that is not a number")
    levels = [np.asarray(wave[f"v(snap{k})"], dtype=float) for k in range(8)]
    if not all(np.all(np.isfinite(level)) for level in levels):
        raise BenchError("a snapshot sample is not a number")
    snapshots = []
    for end in ends:
        at = np.searchsorted(time, end - 10e-12)
        snapshots.append([int(level[at] > vdd / 2) for level in levels])
    return snapshots


def eighth(snap):
    """The last pair of the run of ones, as the phase detector decodes it (0 for no run)."""
    if len(snap) != 8 or any(bit not in (0, 1) for bit in snap):
        raise BenchError(f"snapshot {snap!r} is not eight bits")
    value = 0
    for k in range(7, -1, -1):
        if snap[k] and not snap[(k + 1) % 8]:
            value = k
    return value


def thermometer(snap):
    """True for four ones in a row around the ring, the only pattern that a running ring leaves."""
    return sum(snap) == 4 and sum(1 for k in range(8) if snap[k] and not snap[(k + 1) % 8]) == 1


def counts_at(time, rises, falls, released):
    """rise_count and fall_count of the pre1 counter at a capture time, both modulo 32."""
    rises = np.asarray(rises, dtype=float)
    falls = np.asarray(falls, dtype=float)
    rises = rises[rises > released]
    falls = falls[falls > released]
    rise_count = int(np.searchsorted(rises, time)) % 32
    before = falls[falls < time]
    fall_count = int(np.searchsorted(rises, before[-1])) % 32 if before.size else 0
    return rise_count, fall_count


def edges_raw(rise_count, fall_count, state):
    """Ring edges at tsam, 7 bits, from the counts captured on refb and the prescaler state."""
    count = rise_count if state in (0, 1) else fall_count
    return (4 * count + state) % 128


def signed10(value):
    value %= 1024
    return value - 1024 if value >= 512 else value


def correct(phase_raw, eighth_value, phase_last, advance_last):
    """Phase in eighths after the snapshot correction of the low count bits, 10 bits."""
    surprise = signed10(phase_raw - phase_last - advance_last)
    if eighth_value == 0 and -12 <= surprise <= -4:
        return (phase_raw + 8) % 1024
    if eighth_value == 7 and 4 <= surprise <= 12:
        return (phase_raw - 8) % 1024
    return phase_raw % 1024


def corrected_reads(steps, seed=2):
    """Each step's raw and corrected phase against the ring's own phase.

    steps holds one (tsam, true phase in eighths, rise_count, fall_count, state, snapshot) a tsam
    edge, in time order, one step standing for one reference period. The first seed steps load the
    detector's history with the ring's own phase, as a period in lock would. Returns rows of
    (tsam, true phase, raw phase, corrected phase, eighth, raw error, corrected error), the errors
    in eighths and wrapped to 10 bits.
    """
    if len(steps) <= seed:
        raise BenchError(f"{len(steps)} steps, more than {seed} needed")
    rows = []
    phase_last = advance_last = None
    for index, (time, true_phase, rise_count, fall_count, state, snap) in enumerate(steps):
        if not np.isfinite(true_phase):
            raise BenchError(f"step {index}: the ring's phase is not a number")
        value = eighth(snap)
        raw = (8 * edges_raw(rise_count, fall_count, state) + value) % 1024
        if index < seed:
            phase = int(math.floor(true_phase)) % 1024
        else:
            phase = correct(raw, value, phase_last, advance_last)
        if phase_last is not None:
            advance_last = (phase - phase_last) % 1024
        phase_last = phase
        rows.append((time, true_phase, raw, phase, value,
                     signed10(raw - round(true_phase)), signed10(phase - round(true_phase))))
    return rows[seed:]


def capture_steps(edges, released, period, tsam, states, snapshots, pre1_rises, pre1_falls, lead):
    """Inputs of corrected_reads, with the counts captured on a refb edge lead ahead of each tsam."""
    steps = []
    for time, state, snap in zip(tsam, states, snapshots):
        rise_count, fall_count = counts_at(time - lead, pre1_rises, pre1_falls, released)
        steps.append((time, true_phase(edges, released, time, period), rise_count, fall_count, state, snap))
    return steps


def largest_lead(reads, period, step=LEAD_STEP):
    """Largest refb lead, in whole steps from zero, up to which every corrected phase is right.

    reads(lead) returns the rows of corrected_reads for that lead. None when even a capture at tsam
    itself leaves a wrong phase.
    """
    best = None
    for index in range(int(LEAD_SPAN * period / step) + 1):
        if any(abs(row[6]) > PHASE_SLACK for row in reads(index * step)):
            break
        best = index * step
    return best


def true_phase(edges, released, time, period):
    """Ring phase in eighths at time: eight for every edge after the release, plus the part since the last."""
    after = np.asarray(edges, dtype=float)
    after = after[after > released]
    count = int(np.searchsorted(after, time))
    since = (time - after[count - 1]) / period if count else 0.0
    return 8.0 * (count + since)


# RUN

def run_corner(name, run, log, limit=None, at=None, codes=None):
    band, fine = codes or SETTINGS[name]
    label = crossing_label(name, at) + (f"_b{band}_f{fine}" if codes else "")
    env = corner_env(name, run / label, at)
    deck.prepare(env["dir"], logic=False)
    vdd = env["vdd"]
    cpu_total = 0.0

    # PROBE
    # Reset is held to PROBE_HOLD, which places the release, and the divider then runs with tsam
    # pulsing, which gives the period that the sweep is spaced by. The held period is shorter by
    # 0.2 to 1 ps, enough to leave holes in the sweep.
    t_probe = PROBE_HOLD + PROBE_RUN
    rough = [PROBE_HOLD + 0.1e-9 + k * 0.5e-9 for k in range(int(PROBE_RUN / 0.5e-9) - 1)]
    path, wr = build(env, band, fine, rough, 0.2e-9, [(0, PROBE_HOLD)], t_probe, "probe")
    wave, cpu = deck.ngspice(path, env["dir"] / "probe.log", t_probe, wr)
    cpu_total += cpu
    edges = ring_edges(wave)
    falls = crossings_diff(wave["time"], wave["v(ph0)"], wave["v(ph4)"], "fall")
    held_edges = edges[(edges > 0.4e-9) & (edges < PROBE_HOLD)]
    falls = falls[(falls > 0.4e-9) & (falls < PROBE_HOLD - 0.1e-9)]
    if held_edges.size < 2 or falls.size < 2:
        raise BenchError(f"{label}: the ring did not start ({held_edges.size} edges in reset)")
    held_period = float(np.median(np.diff(held_edges)))
    period = running_period(edges, PROBE_HOLD + PROBE_SETTLE)
    cycle = 4 * period
    log(f"{label}: ring period {period * 1e12:.2f} ps with the divider running, "
        f"{held_period * 1e12:.2f} ps in reset")

    release = falls[np.argmin(np.abs(falls - RESET_NEAR))] + held_period / 4 - SOURCE_EDGE / 2

    # REFB TO TSAM
    # The phase detector captures the Gray counts on refb, so the counts are read at refb's edge.
    # The delay comes from the reduced deck's timing run at the same codes, since this deck has no
    # injection generator.
    strength = blocks.table_strength(env["dir"], band)
    timing, cpu = blocks.preset_timing(env, band, fine, strength)
    cpu_total += cpu
    lead = timing["tsam_delay"] - timing["refb_delay"]

    # ring edges later in the sweep, extrapolated from the running part of the probe
    running_rises = edges[edges > PROBE_HOLD + PROBE_SETTLE]
    running_falls = crossings_diff(wave["time"], wave["v(ph0)"], wave["v(ph4)"], "fall")
    running_falls = running_falls[running_falls > PROBE_HOLD + PROBE_SETTLE]
    if running_falls.size == 0:
        raise BenchError(f"{label}: no ring edge after the probe's release")

    def next_edge(after, grid):
        return grid[0] + math.ceil((after - grid[0]) / period) * period

    # SWEEP
    # tsam half a prescaler cycle and half a step apart: the even edges walk through one half of the
    # cycle and the odd ones through the other, STEP apart and offset by half a step
    steps = int(math.ceil(cycle / STEP)) + 2 + EXTRA_STEPS
    if limit:
        steps = min(steps, limit)
    spacing = cycle / 2 + STEP / 2
    first = release + 5 * period
    sweep_rises = [first + k * spacing for k in range(steps)]
    start_again = sweep_rises[-1] + spacing
    release_again = next_edge(start_again + RESET_AGAIN, running_falls) + period / 4 - SOURCE_EDGE / 2
    again = (start_again, release_again)
    tsam_rises = sweep_rises + [next_edge(release_again, running_rises) + RESTART_PERIODS * period]
    t_stop = tsam_rises[-1] + max(spacing, cycle)
    tsam_high = 0.45 * spacing
    path, wr = build(env, band, fine, tsam_rises, tsam_high, [(0, release), again], t_stop, "sweep")
    wave, cpu = deck.ngspice(path, env["dir"] / "sweep.log", t_stop, wr)
    cpu_total += cpu

    time = wave["time"]
    edges = ring_edges(wave)
    tsam = crossings(time, wave["v(tsam)"], vdd / 2, "rise")
    released = crossings(time, wave["v(rst)"], vdd / 2, "fall")
    if tsam.size != len(tsam_rises) or released.size != 2:
        raise BenchError(f"{label}: {tsam.size} tsam edges and {released.size} reset releases found")
    ends = list(tsam[1:steps]) + [again[0], t_stop]
    states, settle = read_states(wave, tsam, ends, vdd)
    rows = compare(edges, tsam[:steps], states[:steps], released[0])
    ties, errors = judge(rows, edges)
    mismatches = [row for row in rows if row[2] != row[3]]
    period_in_sweep = running_period(edges, released[0] + period, least=2 * steps)
    gap = phase_gap([row[1] for row in rows], 4 * period_in_sweep)

    # RESET
    # Outputs low in reset, then the count restarts from the release. The restart read takes the
    # same tie allowance as the sweep.
    in_reset = (time > again[0] + 0.2e-9) & (time < released[1] - 20e-12)
    held = all(float(np.max(wave[f"v({node})"][in_reset])) < vdd / 2 for node in ("spre0", "spre1", "pre1"))
    restart = compare(edges, tsam[-1:], states[-1:], released[1])
    restart_ties, restart_errors = judge(restart, edges)
    restart_edge = float(np.min(np.abs(edges - tsam[-1])))
    reset_ok = held and not restart_errors

    # COUNT CORRECTION
    snapshots = read_snapshots(wave, ends[:steps], vdd)
    pre1_rises = crossings(time, wave["v(pre1)"], vdd / 2, "rise")
    pre1_falls = crossings(time, wave["v(pre1)"], vdd / 2, "fall")

    def reads(capture_lead):
        return corrected_reads(capture_steps(edges, released[0], period, tsam[:steps], states[:steps], snapshots,
                                             pre1_rises, pre1_falls, capture_lead))

    corrected = reads(lead)
    margin = largest_lead(reads, period)
    raw_wrong = [row for row in corrected if abs(row[5]) > PHASE_SLACK]
    still_wrong = [row for row in corrected if abs(row[6]) > PHASE_SLACK]
    broken = sum(1 for snap in snapshots if not thermometer(snap))

    for time_k, phase, expected, state in mismatches:
        edge = edges[np.argmin(np.abs(edges - time_k))]
        where = f"{phase * 1e12:.1f} ps" if phase is not None else "before the first cycle"
        kind = "tie" if any(row[0] == time_k for row in ties) else "ERROR"
        log(f"{label}: mismatch ({kind}) at tsam {time_k * 1e9:.4f} ns, phase {where}, "
            f"{(time_k - edge) * 1e12:+.1f} ps from a ring edge, S {state} for {expected}")
    for row in corrected:
        if abs(row[5]) > PHASE_SLACK or abs(row[6]) > PHASE_SLACK:
            edge = edges[np.argmin(np.abs(edges - row[0]))]
            log(f"{label}: {'WRONG' if abs(row[6]) > PHASE_SLACK else 'corrected'} at tsam {row[0] * 1e9:.4f} ns, "
                f"{(row[0] - edge) * 1e12:+.1f} ps from a ring edge: phase {row[1] % 1024:.1f} eighths, raw {row[2]}, "
                f"corrected {row[3]}, snapshot eighth {row[4]}")
    log(f"{label}: refb to tsam {lead * 1e12:.1f} ps at strength {strength}; every corrected phase right up to a "
        f"lead of {'none' if margin is None else f'{margin * 1e12:.0f} ps'}")
    log(f"{label}: restart read {restart_edge * 1e12:.1f} ps from a ring edge, "
        f"S {restart[0][3]} for {restart[0][2]}{' (tie)' if restart_ties else ''}")
    return {
        "corner": label, "band": band, "fine": fine, "f_ghz": 1e-9 / period, "steps": len(rows),
        "mismatches": len(mismatches), "ties": len(ties), "errors": len(errors), "gap_ps": gap * 1e12,
        "settle_ps": max(settle) * 1e12, "period_ps": period * 1e12, "held_period_ps": held_period * 1e12,
        "sweep_period_ps": period_in_sweep * 1e12, "reset_ok": reset_ok,
        "raw_wrong": len(raw_wrong), "corrected_wrong": len(still_wrong), "snap_broken": broken,
        "lead_ps": lead * 1e12, "lead_limit_ps": None if margin is None else margin * 1e12,
        "cpu_s": cpu_total,
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", type=Path, default=ROOT / "build/benches/divider")
    parser.add_argument("--corners", default="ss,ff")
    parser.add_argument("--steps", type=int, help="stop after this many steps (a partial sweep fails)")
    parser.add_argument("--at", action="append", metavar="NAME=VALUE",
                        help="set vdd, temp, cfac or rfac on top of each named corner; repeat for several")
    parser.add_argument("--codes", metavar="BAND,FINE", help="ring codes in place of the fastest setting of each corner")
    args = parser.parse_args()
    try:
        at = crossing(args.at)
    except BenchError as error:
        parser.error(str(error))
    codes = None
    if args.codes:
        try:
            codes = tuple(int(text) for text in args.codes.split(","))
        except ValueError:
            codes = ()
        if len(codes) != 2 or not (0 <= codes[0] <= 31 and 0 <= codes[1] <= 255):
            parser.error(f"--codes {args.codes!r}: expected BAND,FINE within 0 to 31 and 0 to 255")

    devices = sum(1 for line in (ROOT / "circuits/divider.sp").read_text().splitlines()
                  if line[:1].upper() == "N")
    results = []
    ok = True
    for name in args.corners.split(","):
        try:
            results.append(run_corner(name, args.run.resolve(), print, args.steps, at, codes))
        except BenchError as error:
            print(f"divider: {crossing_label(name, at)}: {error}")
            ok = False

    print(f"{'corner':>22} {'band':>4} {'fine':>4} {'f_ring GHz':>10} {'period ps':>9} {'in reset':>8} "
          f"{'steps':>5} {'mismatch':>8} {'ties':>4} {'errors':>6} {'gap ps':>6} {'settle ps':>9} {'reset':>5} "
          f"{'raw off':>7} {'corr off':>8} {'lead ps':>7} {'limit ps':>8} {'cpu s':>6}")
    for r in results:
        print(f"{r['corner']:>22} {r['band']:>4} {r['fine']:>4} {r['f_ghz']:>10.3f} {r['period_ps']:>9.2f} "
              f"{r['held_period_ps']:>8.2f} {r['steps']:>5} {r['mismatches']:>8} {r['ties']:>4} {r['errors']:>6} "
              f"{r['gap_ps']:>6.1f} {r['settle_ps']:>9.0f} {'ok' if r['reset_ok'] else 'FAIL':>5} "
              f"{r['raw_wrong']:>7} {r['corrected_wrong']:>8} {r['lead_ps']:>7.1f} "
              f"{'none' if r['lead_limit_ps'] is None else format(r['lead_limit_ps'], '.0f'):>8} {r['cpu_s']:>6.0f}")
        ok &= (r["errors"] == 0 and r["gap_ps"] <= GAP_LIMIT * 1e12 and r["reset_ok"]
               and r["corrected_wrong"] == 0)
    if results:
        print(f"steps = {sum(r['steps'] for r in results)}")
        print(f"mismatches = {sum(r['mismatches'] for r in results)}")
        print(f"mismatches_within_{TIE * 1e12:.1f}ps_of_an_edge = {sum(r['ties'] for r in results)}")
        print(f"largest_gap_ps = {max(r['gap_ps'] for r in results):.2f}")
        print(f"raw_phase_off = {sum(r['raw_wrong'] for r in results)}")
        print(f"corrected_phase_off = {sum(r['corrected_wrong'] for r in results)}")
        print(f"snapshots_not_thermometer = {sum(r['snap_broken'] for r in results)}")
        print(f"fastest_ghz = {max(r['f_ghz'] for r in results):.3f}")
        print(f"cpu_s = {sum(r['cpu_s'] for r in results):.0f}")
        print(f"cpu_min = {sum(r['cpu_s'] for r in results) / 60:.2f}")
    print(f"devices = {devices}")
    print(f"divider bench: {'PASS' if ok else 'FAIL'}")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
