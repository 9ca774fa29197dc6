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

from benches import deck  # noqa: E402
from benches.deck import BenchError  # noqa: E402
from tools.edges import crossings, crossings_diff  # noqa: E402

LIMITS = ROOT / "signoff/ricochet.limits.toml"
CELLS = ["ring", "sampler", "divider", "outbuf", "injector"]
STEP = 5e-12
TIE = 2.5e-12                # tsam this close to a ring edge may read the count on either side of it
T_STEP_MAX = 2e-12
RESET_NEAR = 0.8e-9          # first reset release, moved to the middle of a low half of ph0
RESET_AGAIN = 0.4e-9         # second reset pulse after the sweep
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
    lines.append(deck.control(wr, ["v(ph0)", "v(ph4)", "v(tsam)", "v(rst)", "v(pre1)", "v(spre0)", "v(spre1)"],
                              t_stop, T_STEP_MAX))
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


# RUN

def run_corner(name, run, log, limit=None, at=None):
    label = crossing_label(name, at)
    env = corner_env(name, run / label, at)
    deck.prepare(env["dir"], logic=False)
    vdd = env["vdd"]
    band, fine = SETTINGS[name]
    cpu_total = 0.0

    # ring period and phase from a short run without tsam, reset held
    t_probe = 2.0e-9
    path, wr = build(env, band, fine, [], 0.1e-9, [(0, t_probe)], t_probe, "probe")
    wave, cpu = deck.ngspice(path, env["dir"] / "probe.log", t_probe, wr)
    cpu_total += cpu
    edges = ring_edges(wave)
    falls = crossings_diff(wave["time"], wave["v(ph0)"], wave["v(ph4)"], "fall")
    edges = edges[edges > 0.6e-9]
    falls = falls[falls > 0.6e-9]
    if edges.size < 4:
        raise BenchError(f"{label}: the ring did not start ({edges.size} edges)")
    period = float(np.median(np.diff(edges)))
    cycle = 4 * period

    def low_middle(near):
        fall = falls[np.argmin(np.abs(falls - near))] if near < falls[-1] else \
            falls[-1] + round((near - falls[-1]) / period) * period
        return fall + period / 4 - SOURCE_EDGE / 2

    release = low_middle(RESET_NEAR)

    # tsam half a prescaler cycle and half a step apart: the even edges walk through one half of the
    # cycle and the odd ones through the other, STEP apart and offset by half a step
    steps = int(math.ceil(cycle / STEP)) + 2
    if limit:
        steps = min(steps, limit)
    spacing = cycle / 2 + STEP / 2
    first = release + 5 * period
    sweep_rises = [first + k * spacing for k in range(steps)]
    start_again = sweep_rises[-1] + spacing
    again = (start_again, low_middle(start_again + RESET_AGAIN))
    tsam_rises = sweep_rises + [again[1] + 2.3 * period]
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
    mismatches = [row for row in rows if row[2] != row[3]]
    errors = 0
    ties = 0
    for time_k, _, expected, state in mismatches:
        near = edges[np.argmin(np.abs(edges - time_k))]
        including = expected if time_k > near else (expected + 1) % 4
        if abs(time_k - near) <= TIE and state in (including, (including - 1) % 4):
            ties += 1
        else:
            errors += 1
    phases = np.sort([row[1] for row in rows if row[1] is not None])
    gap = float(np.max(np.diff(np.concatenate([phases, [phases[0] + cycle]]))))

    # reset: low outputs in reset, then the count restarts from the release
    in_reset = (time > again[0] + 0.2e-9) & (time < released[1] - 20e-12)
    held = all(float(np.max(wave[f"v({node})"][in_reset])) < vdd / 2 for node in ("spre0", "spre1", "pre1"))
    restart = compare(edges, tsam[-1:], states[-1:], released[1])[0]
    reset_ok = held and restart[2] == restart[3]

    for time_k, phase, expected, state in mismatches:
        edge = edges[np.argmin(np.abs(edges - time_k))]
        where = f"{phase * 1e12:.1f} ps" if phase is not None else "before the first cycle"
        log(f"{label}: mismatch at tsam {time_k * 1e9:.4f} ns, phase {where}, "
            f"{(time_k - edge) * 1e12:+.1f} ps from a ring edge, S {state} for {expected}")
    return {
        "corner": label, "band": band, "fine": fine, "f_ghz": 1e-9 / period, "steps": len(rows),
        "mismatches": len(mismatches), "ties": ties, "errors": errors, "gap_ps": gap * 1e12, "settle_ps": max(settle) * 1e12,
        "reset_ok": reset_ok, "cpu_s": cpu_total,
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", type=Path, default=ROOT / "build/benches/divider")
    parser.add_argument("--corners", default="ss,ff")
    parser.add_argument("--steps", type=int, help="stop after this many steps (a partial sweep fails)")
    parser.add_argument("--at", action="append", metavar="NAME=VALUE",
                        help="set vdd, temp, cfac or rfac on top of each named corner; repeat for several")
    args = parser.parse_args()
    try:
        at = crossing(args.at)
    except BenchError as error:
        parser.error(str(error))

    devices = sum(1 for line in (ROOT / "circuits/divider.sp").read_text().splitlines()
                  if line[:1].upper() == "N")
    results = []
    ok = True
    for name in args.corners.split(","):
        try:
            results.append(run_corner(name, args.run.resolve(), print, args.steps, at))
        except BenchError as error:
            print(f"divider: {crossing_label(name, at)}: {error}")
            ok = False

    print(f"{'corner':>6} {'band':>4} {'fine':>4} {'f_ring GHz':>10} {'steps':>5} {'mismatches':>10} {'ties':>4} "
          f"{'largest gap ps':>14} {'settle ps':>9} {'reset':>5} {'cpu s':>6}")
    for r in results:
        print(f"{r['corner']:>6} {r['band']:>4} {r['fine']:>4} {r['f_ghz']:>10.3f} {r['steps']:>5} "
              f"{r['mismatches']:>10} {r['ties']:>4} {r['gap_ps']:>14.1f} {r['settle_ps']:>9.0f} "
              f"{'ok' if r['reset_ok'] else 'FAIL':>5} {r['cpu_s']:>6.0f}")
        ok &= r["errors"] == 0 and r["gap_ps"] <= STEP * 1e12 * 1.2 and r["reset_ok"]
    if results:
        print(f"steps = {sum(r['steps'] for r in results)}")
        print(f"mismatches = {sum(r['mismatches'] for r in results)}")
        print(f"mismatches_within_{TIE * 1e12:.1f}ps_of_an_edge = {sum(r['ties'] for r in results)}")
        print(f"fastest_ghz = {max(r['f_ghz'] for r in results):.3f}")
        print(f"cpu_s = {sum(r['cpu_s'] for r in results):.0f}")
    print(f"devices = {devices}")
    print(f"divider bench: {'PASS' if ok else 'FAIL'}")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
