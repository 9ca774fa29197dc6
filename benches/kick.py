#!/usr/bin/env python3
import argparse
import os
import re
import resource
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from tools.edges import crossings, crossings_diff  # noqa: E402
from tools.measure_error import MeasureError  # noqa: E402
from tools.waveform import read_wrdata  # noqa: E402

CORNERS = {
    "tt": ("TT", 25, 0.700, 1.00),
    "ss": ("SS", 125, 0.665, 1.15),
    "ff": ("FF", -40, 0.735, 0.85),
}

# SWEEP
POINTER = 0                          # injector pair ph0/ph4, kicked at the rising ph0 crossing
COARSE_PS = [-40.0, -30.0, -20.0, -10.0, 10.0, 20.0, 30.0, 40.0]
ZERO_GUESS_PS = 3.0                  # the kick zero lags the pulse peak
DENSE_PS = [ZERO_GUESS_PS + x for x in (-3.0, -1.5, 0.0, 1.5, 3.0)]  # where the sampler should flip
CURVE_PS = [-40, -30, -20, -10, -5, 0, 5, 10, 20, 30, 40]  # printed kick curve
SLOPE_PS = [ZERO_GUESS_PS - 4.0, ZERO_GUESS_PS + 4.0]  # for each other strength code
OTHER_CODES = [0, 15]                # --codes 0,4,12,15 for the full table
BETA_GUESS = 0.13                    # only places the pulses
SPAN_GUESS_PS = 20                   # the placing model saturates the kick beyond about this
FIT_PS = 5                           # beta is the slope within this of the zero

# TIMING
T_STEP = 0.5e-12
T_STEP_MAX = 1e-12
RING_CYCLES_APART = 4                # pulses this many ring periods apart
PRE_CYCLES = 2                       # crossings averaged before a pulse
POST_SKIP = 1                        # crossings left out after a pulse
T_START = 1.5e-9                     # ring start-up before the pilot fit
T_PILOT = 1.0e-9
PULSE_SPAN = 400e-12                 # search for the pulse peak this long after the refb edge
REF_HIGH = 0.5e-9                    # ref high time, leaves the sampler 0.5 ns of precharge

# LOADS
REFB_LOAD = 3e-15                    # logic bridge on refb
REFBN_LOAD = 3e-15                   # retime flops on refbn
TSAM_LOAD = 3e-15                    # divider sample flops on tsam
OUTBUF_LOAD = 0.5e-15                # output buffer input on every phase node


class BenchError(RuntimeError):
    pass


def header(corner):
    model, temp, vdd, passive = CORNERS[corner]
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    return (f"* injection kick against pulse timing, {corner}\n"
            f".include {pdk}/asap7/models/ngspice/7nm_{model}.pm\n"
            f".temp {temp}\n"
            f".param vdd={vdd} cfac={passive} rfac={passive} wire=1\n"), vdd


def prepare(run):
    run.mkdir(parents=True, exist_ok=True)
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    (run / ".spiceinit").write_text(
        f"set num_threads=1\nosdi {pdk}/asap7/models/osdi/bsimcmg.osdi\n")


def bits(value, width):
    return [(value >> i) & 1 for i in range(width)]


def code_source(name, schedule, vdd):
    """One code bit from a source behind 1 kohm, stepped at the given (time, bit) pairs."""
    level = vdd * schedule[0][1]
    points = [f"0 {level}"]
    for time, bit in schedule[1:]:
        if vdd * bit != level:
            points += [f"{time:.6e} {level}", f"{time + 20e-12:.6e} {vdd * bit}"]
            level = vdd * bit
    wave = points[0].split()[1] if len(points) == 1 else f"pwl({' '.join(points)})"
    return [f"v{name} {name}_src 0 {wave}", f"r{name} {name}_src {name} 1k"]


def netlist(args, vdd, pulses, strength_steps, t_stop, enable_steps, name):
    lines = []
    for block in ["refbuf", "ring", "injgen", "gating", "injector"]:
        lines.append(f".include {args.ring if block == 'ring' and args.ring else ROOT / 'circuits' / (block + '.sp')}")
    lines.append(f".include {ROOT / 'circuits/sampler.sp'}")
    lines.append("")

    # SUPPLIES
    lines += [
        "vsupa vsrca 0 {vdd}", "rsupa vsrca vdda 1", "cdeca vdda 0 10p",
        "vsupd vsrcd 0 {vdd}", "rsupd vsrcd vddd 1", "cdecd vddd 0 10p", ""]

    # REFERENCE EDGES
    # The reference buffer itself drives refb, fed through 200 ohm with 15 ps edges.
    points = ["0 0"]
    for edge in pulses:
        points += [f"{edge:.6e} 0", f"{edge + 15e-12:.6e} {vdd}",
                   f"{edge + REF_HIGH:.6e} {vdd}", f"{edge + REF_HIGH + 15e-12:.6e} 0"]
    lines += [f"vref ref_src 0 pwl({' '.join(points)})",
              "rref ref_src ref 200"]
    lines += code_source("ref_en", [(0, 1)], vdd)
    lines += ["xrefbuf ref ref_en refb refbn vddd 0 refbuf",
              f"cref refb 0 {REFB_LOAD}", f"crefn refbn 0 {REFBN_LOAD}", ""]

    # CODES AND SELECTS
    # Static codes come from sources behind 1 kohm, which the blocks see as a
    # slow driver. The strength code steps between pulses.
    for i in range(5):
        lines += code_source(f"band{i}", [(0, bits(args.band, 5)[i])], vdd)
    for i in range(8):
        lines += code_source(f"fine{i}", [(0, bits(args.fine, 8)[i])], vdd)
    for i in range(4):
        lines += code_source(f"str{i}", [(time, bits(code, 4)[i]) for time, code in strength_steps], vdd)
    lines += code_source("inj_en", enable_steps, vdd)
    for k in range(8):
        on = 1 if k == POINTER else 0
        lines += code_source(f"sel{k}", [(0, on)], vdd)
        lines += code_source(f"selb{k}", [(0, 1 - on)], vdd)
    lines.append("")

    # BLOCKS
    phases = " ".join(f"ph{k}" for k in range(8))
    lines += [
        "xinjgen refb inj_en str0 str1 str2 str3 pulse tsam vdda 0 injgen",
        "xgating pulse " + " ".join(f"sel{k}" for k in range(8)) + " "
        + " ".join(f"selb{k}" for k in range(8)) + " " + " ".join(f"ig{k}" for k in range(8)) + " vdda 0 gating",
        "xinjector " + " ".join(f"ig{k}" for k in range(8)) + f" {phases} 0 injector",
        f"xring {phases} " + " ".join(f"band{i}" for i in range(5)) + " "
        + " ".join(f"fine{i}" for i in range(8)) + " vdda 0 ring",
    ]
    lines.append(f"xsampler tsam {phases} " + " ".join(f"snap{k}" for k in range(8)) + " vdda 0 sampler")
    lines.append(f"ctsam tsam 0 {TSAM_LOAD}")
    lines += [f"cout{k} ph{k} 0 {OUTBUF_LOAD}" for k in range(8)]
    # the ring starts from a consistent half-high pattern
    lines.append(".ic " + " ".join(f"v(ph{k})={vdd if k < 4 else 0}" for k in range(8)))
    lines.append("")

    vectors = [f"v(ph{POINTER})", f"v(ph{POINTER + 4})", f"v(ig{POINTER})", "v(tsam)", "v(refb)",
               f"v(snap{POINTER})"]
    lines += [
        ".option method=trap",
        f".tran {T_STEP} {t_stop:.6e} 0 {T_STEP_MAX}",
        ".control",
        "set wr_singlescale", "set wr_vecnames",
        "run",
        f"wrdata {name}.txt " + " ".join(vectors),
        ".endc", ".end", ""]
    return "\n".join(lines)


def simulate(run, text, name):
    (run / f"{name}.sp").write_text(text)
    start = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=run, capture_output=True, text=True)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - start
    (run / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "simulation(s) aborted" in result.stdout + result.stderr \
            or "Timestep too small" in result.stdout + result.stderr:
        raise BenchError(f"{name}: transient failed, see {run / name}.log")
    wave = read_wrdata(run / f"{name}.txt")
    if wave["time"][-1] < 0.999 * float(re.search(r"\.tran \S+ (\S+)", text).group(1)):
        raise BenchError(f"{name}: transient stopped at {wave['time'][-1] * 1e9:.3f} ns")
    return wave, cpu


def ring_crossings(wave):
    t = wave["time"]
    return crossings_diff(t, wave[f"v(ph{POINTER})"], wave[f"v(ph{POINTER + 4})"], "rise")


def pulse_peaks(wave, pulses):
    t = wave["time"]
    peaks = []
    for edge in pulses:
        window = (t > edge) & (t < edge + PULSE_SPAN)
        peaks.append(t[window][np.argmax(wave[f"v(ig{POINTER})"][window])])
    return np.array(peaks)


def measure(kicked, quiet, vdd, pulses, period):
    """Offset, kick, snapshot, tsam lead, ring lag, peak time and the step of the
    crossing under the pulse, for every pulse.

    The quiet run has the same reference edges with injection off, so the
    steps from refbuf, tsam and sampler kickback cancel in the difference of
    crossing times. A kick is the step of that difference across a pulse,
    positive when the injection advances the ring.
    """
    ring = ring_crossings(kicked)
    base = ring_crossings(quiet)
    count = min(ring.size, base.size)
    ring, base = ring[:count], base[:count]
    if np.any(np.abs(ring - base) > 0.4 * period):
        raise BenchError("the kicked ring moved by more than 0.4 of a period against the quiet one")
    shift = ring - base
    peaks = pulse_peaks(kicked, pulses)
    t = kicked["time"]
    tsam = crossings(t, kicked["v(tsam)"], vdd / 2, "rise")
    rows = []
    for index, peak in enumerate(peaks):
        following = peaks[index + 1] if index + 1 < peaks.size else ring[-1] + period
        before = np.flatnonzero(base < peak - 0.5 * period)[-PRE_CYCLES:]
        after = np.flatnonzero((base > peak + (POST_SKIP + 0.5) * period) & (base < following - 0.5 * period))
        if before.size < PRE_CYCLES or after.size < 1:
            raise BenchError(f"too few ring crossings around the pulse at {peak * 1e9:.3f} ns")
        nearest = np.argmin(np.abs(base - peak))
        crossing = base[nearest] + shift[before].mean()
        sample = tsam[tsam > pulses[index]][0]
        # read after tsam has fallen, because a decision near the crossing regenerates slowly
        snap = float(kicked[f"v(snap{POINTER})"][np.searchsorted(t, sample + REF_HIGH + 0.2e-9)] > vdd / 2)
        rows.append(((peak - crossing) * 1e12, -(shift[after].mean() - shift[before].mean()) * 1e12,
                     snap, (sample - peak) * 1e12, shift[before].mean(), peak,
                     -(shift[nearest] - shift[before].mean()) * 1e12))
    return np.array(rows)


def pair_disturbance(kicked, quiet, peak, lag):
    """Largest change of ph0 - ph4 that a pulse makes, against the quiet ring delayed by lag."""
    t = kicked["time"]
    window = (t > peak - PULSE_SPAN / 2) & (t < peak + PULSE_SPAN / 2)
    pair = kicked[f"v(ph{POINTER})"] - kicked[f"v(ph{POINTER + 4})"]
    quiet_pair = quiet[f"v(ph{POINTER})"] - quiet[f"v(ph{POINTER + 4})"]
    reference = np.interp(t[window] - lag, quiet["time"], quiet_pair)
    return float(np.max(np.abs(pair[window] - reference)))


def zero_and_slope(offset, kick):
    order = np.argsort(offset)
    offset, kick = offset[order], kick[order]
    inner = np.abs(offset) < 30
    offset, kick = offset[inner], kick[inner]
    change = np.flatnonzero((kick[:-1] > 0) & (kick[1:] <= 0))
    if change.size != 1:
        raise BenchError(f"kick changes sign {change.size} times within 30 ps")
    i = change[0]
    guess = offset[i] - kick[i] * (offset[i + 1] - offset[i]) / (kick[i + 1] - kick[i])
    near = np.abs(offset - guess) <= FIT_PS
    if near.sum() < 2:
        raise BenchError("fewer than two points near the kick zero")
    slope, intercept = np.polyfit(offset[near], kick[near], 1)
    return -intercept / slope, slope


def main(argv=None):
    parser = argparse.ArgumentParser(description="Ring kick and sampler decision against injection pulse timing.")
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    parser.add_argument("--band", type=int, default=10)
    parser.add_argument("--fine", type=int, default=128)
    parser.add_argument("--str", dest="strength", type=int, default=8, help="nominal strength code")
    parser.add_argument("--codes", default=",".join(str(c) for c in OTHER_CODES), help="other strength codes")
    parser.add_argument("--ring", help="ring netlist in place of circuits/ring.sp")
    parser.add_argument("--run", help="run folder (default a new temporary folder)")
    args = parser.parse_args(argv)

    run = Path(args.run) if args.run else Path(tempfile.mkdtemp(prefix="kick_"))
    prepare(run)
    head, vdd = header(args.corner)
    codes = [int(c) for c in args.codes.split(",") if c != "" and int(c) != args.strength]

    # PILOT RUN
    # One reference edge with injection off gives the ring's period and the
    # step that refbuf, tsam and the sampler leave on it. A second edge with
    # injection on gives the delay from the reference edge to the pulse peak.
    first = T_START + T_PILOT
    second = first + T_PILOT
    enable = [(0, 0), (first + REF_HIGH + 0.1e-9, 1)]
    wave, cpu_total = simulate(run, head + netlist(args, vdd, [first, second], [(0, args.strength)],
                                                   second + 0.3e-9, enable, "pilot"), "pilot")
    t = wave["time"]
    ring = ring_crossings(wave)
    fit = ring[(ring > T_START) & (ring < first)]
    if fit.size < 4:
        raise BenchError(f"ring gave {fit.size} crossings in the pilot run, not oscillating")
    period, phase = np.polyfit(np.arange(fit.size), fit, 1)
    later = ring[(ring > first + REF_HIGH + 0.1e-9) & (ring < second - 0.5 * period)]
    quiet_step = np.mean(later - (phase + np.round((later - phase) / period) * period))
    window = (t > second) & (t < second + PULSE_SPAN)
    ig = wave[f"v(ig{POINTER})"][window]
    delay = t[window][np.argmax(ig)] - second
    above = t[window][ig > 0.5 * ig.max()]

    # PULSE PLAN
    # The first decision of the sampler after start-up is unreliable near the
    # crossing, so the plan opens with the earliest coarse point. Points near
    # the zero follow while the placement error is still small, and the other
    # coarse points alternate early and late so that their kicks cancel.
    earliest = min(COARSE_PS)
    plan = [(earliest, args.strength)] + [(x, args.strength) for x in DENSE_PS]
    for code in codes:
        plan += [(x, code) for x in SLOPE_PS]
    rest = sorted((x for x in COARSE_PS if x != earliest), key=lambda x: (abs(x), x))
    plan += [(x, args.strength) for x in rest]
    cross = phase + np.ceil((second - phase) / period) * period + period
    drift, pulses, steps = quiet_step, [], [(0, plan[0][1])]
    for offset, code in plan:
        pulses.append(cross + drift + offset * 1e-12 - delay)
        if code != steps[-1][1]:
            steps.append((pulses[-1] - 0.6e-9, code))
        drift += BETA_GUESS * SPAN_GUESS_PS * np.tanh((offset - ZERO_GUESS_PS) / SPAN_GUESS_PS) * 1e-12 + quiet_step
        cross += RING_CYCLES_APART * period
    t_stop = pulses[-1] + delay + (POST_SKIP + PRE_CYCLES + 1) * period

    # KICKED AND QUIET RUNS
    kicked, cpu = simulate(run, head + netlist(args, vdd, pulses, steps, t_stop, [(0, 1)], "kicked"), "kicked")
    cpu_total += cpu
    quiet, cpu = simulate(run, head + netlist(args, vdd, pulses, steps, t_stop, [(0, 0)], "quiet"), "quiet")
    cpu_total += cpu
    rows = measure(kicked, quiet, vdd, pulses, period)
    codes_of = np.array([code for _, code in plan])

    # RESULTS
    print("code offset_ps kick_ps snap")
    for index in np.lexsort((rows[:, 0], codes_of != args.strength)):
        print(f"{codes_of[index]:4d} {rows[index, 0]:9.2f} {rows[index, 1]:8.3f} {int(rows[index, 2])}")
    nominal = codes_of == args.strength
    offsets, kicks, snaps = rows[nominal, 0], rows[nominal, 1], rows[nominal, 2]
    kick_zero, slope = zero_and_slope(offsets, kicks)
    low, high = offsets[snaps == 0], offsets[snaps == 1]
    if low.size == 0 or high.size == 0 or low.max() > high.min():
        raise BenchError("snapshot does not flip once across the offsets")
    sampler_zero = 0.5 * (low.max() + high.min())

    print(f"ring_freq_ghz = {1e-9 / period:.4f}")
    print(f"pulse_peak_v = {ig.max():.3f}")
    print(f"pulse_width_ps = {(above[-1] - above[0]) * 1e12:.1f}")
    print(f"tsam_lead_ps = {-np.median(rows[nominal, 3]):.2f}")
    print(f"quiet_step_ps = {quiet_step * 1e12:.3f}")
    print(f"str_nominal = {args.strength}")
    print(f"kick_zero_ps = {kick_zero:.2f}")
    print(f"sampler_zero_ps = {sampler_zero:.2f}")
    print(f"sampler_step_ps = {high.min() - low.max():.2f}")
    print(f"skew_ps = {kick_zero - sampler_zero:.2f}")
    locked = np.flatnonzero(nominal)[np.argmin(np.abs(offsets - kick_zero))]
    print(f"pair_disturbance_mv = {1e3 * pair_disturbance(kicked, quiet, rows[locked, 5], rows[locked, 4]):.1f}")
    print(f"locked_edge_step_ps = {rows[locked, 6]:.3f}")
    print(f"beta = {-slope:.4f}")
    print(f"beta_str_{args.strength} = {-slope:.4f}")
    for code in codes:
        mine = codes_of == code
        print(f"beta_str_{code} = {-np.polyfit(rows[mine, 0], rows[mine, 1], 1)[0]:.4f}")
    order = np.argsort(offsets)
    for error in (30.0, -30.0):
        kick = np.interp(kick_zero + error, offsets[order], kicks[order])
        print(f"error_after_{'early' if error > 0 else 'late'}30_ps = {error + kick:.2f}")

    # KICK CURVE
    # Offsets are pulse peak minus ring crossing, as in the table. Beyond the
    # outermost measured points the nearest point is printed.
    for offset in CURVE_PS:
        name = f"{'m' if offset < 0 else 'p'}{abs(offset)}" if offset else "0"
        print(f"kick_{name}_ps = {np.interp(offset, offsets[order], kicks[order]):.3f}")
    print(f"cpu_s = {cpu_total:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, MeasureError) as error:
        print(f"kick: error: {error}", file=sys.stderr)
        sys.exit(1)
