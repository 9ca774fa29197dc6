#!/usr/bin/env python3
import sys
from pathlib import Path

# A script's own folder comes first on the path, where benches/select.py would hide the
# standard module that subprocess needs, so the project root takes its place.
ROOT = Path(__file__).resolve().parents[1]
sys.path[0] = str(ROOT)

import argparse  # noqa: E402
import re  # noqa: E402
import subprocess  # noqa: E402
from concurrent.futures import Future  # noqa: E402

import numpy as np  # noqa: E402

from benches import deck  # noqa: E402
from benches.deck import BenchError, F_REF  # noqa: E402
from tools import phase_noise as pn  # noqa: E402
from tools.edges import crossings, crossings_diff  # noqa: E402
from tools.measure_error import MeasureError  # noqa: E402

F_OUT = 4.0e9
BAND = (10e3, 125e6)
BINS = 400
DITHER_FRACTIONS = np.arange(16) / 16 + 1 / 32
DITHER_PERIODS = 1 << 14
T_STEP_MAX = 2.5e-12         # 100 steps a period: the shifts are differences within one run

# KICK RUN
KICKS = 20
KICK_CHARGE = 3e-15          # moves an edge by at most 1.5 ps at tt, well clear of the fit's 0.01 ps
KICK_WIDTH = 3e-12
KICK_START = 1.2e-9          # the off bank plates settle for about 2 ns after start-up, and the period with them
SETTLE = 0.55                # periods left out after a kick while the amplitude recovers
STEP_CURRENT = 50e-6         # DC current into vddr for the mean supply-node sensitivity
BIAS_POINTS = 16

# NOISE ANALYSIS
F_FLICKER = 1e6              # flicker coefficient read at this offset
FOM_OFFSET = 1e6
NOISE_OPTIONS = "method=trap"    # KLU breaks .noise, so these decks keep the default solver

# REFERENCE PATH RUN
REF_RISES = [0.6e-9]             # after the start from rest has settled
REF_AFTER = 0.7e-9
REFBUF_NODES = ["xrefbuf.gate", "xrefbuf.drive", "refbn", "refb"]
INJGEN_NODES = (["xinjgen.refn"] + [f"xinjgen.{side}{stage}" for stage in range(1, 6) for side in "ab"]
                + ["xinjgen.fire", "xinjgen.fireb", "pulse"])
OUTBUF_NODES = ["xtop.xoutbuf.ph0b", "xtop.xoutbuf.ph4b", "xtop.xoutbuf.early", "xtop.xoutbuf.late", "clkout"]


def run_now(function, *args):
    """Runs function at once and returns its finished future, for a caller with no pool of runs."""
    future = Future()
    try:
        future.set_result(function(*args))
    except Exception as error:
        future.set_exception(error)
    return future


def level_codes(vdd, band, fine):
    lines = []
    for i, bit in enumerate(deck.bits(band, 5)):
        lines.append(f"vband{i} band{i} 0 {vdd if bit else 0}")
    for i, bit in enumerate(deck.bits(fine, 8)):
        lines.append(f"vfine{i} fine{i} 0 {vdd if bit else 0}")
    return lines


# IMPULSE SENSITIVITY

def kick_schedule(period):
    """Kick centroids that walk once through the cycle, a little over two periods apart, the start
    of the clean cycle for the bias points, the supply step and the end of the run."""
    spacing = (2 + 1 / KICKS) * period
    kicks = KICK_START + spacing * np.arange(KICKS)
    step = kicks[-1] + spacing
    return kicks, KICK_START - 2.2 * period, step, step + 3.0 * period


def kick_run(env, band, fine):
    run = env["dir"]
    vdd = env["vdd"]
    period = 1 / F_OUT
    kicks, bias_from, step, t_stop = kick_schedule(period)
    peak = 2 * KICK_CHARGE / KICK_WIDTH
    points = ["0 0"]
    for centre in kicks:
        points += [f"{centre - KICK_WIDTH / 2:.6e} 0", f"{centre:.6e} {peak:.6e}", f"{centre + KICK_WIDTH / 2:.6e} 0"]
    vectors = ([f"v(xtop.ph{k})" for k in range(8)] + ["v(xtop.xring.vddr)"]
               + [f"v({node})" for node in OUTBUF_NODES])
    wr = run / "noise_kicks.txt"
    text = deck.deck_head(env, f"ring impulse sensitivity at band {band} fine {fine}")
    text += deck.top_instance()
    text += deck.reference(vdd, [], t_stop)
    text += deck.static_codes(vdd, band, fine, 0)
    text += deck.ring_kick(vdd, band, fine)
    text += "* KICKS\n"
    text += "ikick 0 xtop.ph0 PWL(" + " ".join(points) + ")\n"
    text += f"istep 0 xtop.xring.vddr PWL(0 0 {step - 10e-12:.6e} 0 {step + 10e-12:.6e} {STEP_CURRENT:.4e})\n"
    text += deck.control(wr, vectors + ["i(vsupa)"], t_stop, T_STEP_MAX)
    path = run / "noise_kicks.sp"
    path.write_text(text)
    wave, cpu = deck.ngspice(path, run / "noise_kicks.log", t_stop, wr)
    result = kick_figures(wave, vectors, kicks, bias_from, step, period)
    result["power"] = supply_power(wave, vdd, bias_from, step)
    result["cpu"] = cpu
    return result


def supply_power(wave, vdd, start, end):
    """Mean power of the analog supply over the whole ring cycles from start to end."""
    time = wave["time"]
    rises = crossings_diff(time, wave["v(xtop.ph0)"], wave["v(xtop.ph4)"], "rise")
    whole = rises[(rises >= start) & (rises <= end)]
    if whole.size < 2:
        raise BenchError("no whole ring cycle to measure the supply power over")
    inside = (time >= whole[0]) & (time <= whole[-1])
    return float(vdd * np.trapezoid(-wave["i(vsupa)"][inside], time[inside]) / (whole[-1] - whole[0]))


def kick_figures(wave, vectors, kicks, bias_from, step, period):
    time = wave["time"]
    rises = crossings_diff(time, wave["v(xtop.ph0)"], wave["v(xtop.ph4)"], "rise")
    falls = crossings_diff(time, wave["v(xtop.ph0)"], wave["v(xtop.ph4)"], "fall")
    start = KICK_START - 3 * period
    rises = rises[rises > start]
    falls = falls[falls > start]
    charges = np.full(KICKS, KICK_CHARGE)
    phases, isf, fitted, change = pn.isf_from_edges(rises, falls, kicks, charges, SETTLE * period, step)
    ordered = np.sort(phases)
    gap = np.max(np.diff(np.concatenate([ordered, ordered[:1] + 1])))
    if gap > 3 / KICKS:
        raise BenchError(f"the kicks leave {gap:.2f} of the cycle unsampled (ring period "
                         f"{fitted * 1e12:.2f} ps against {period * 1e12:.2f} ps planned)")
    mean_vddr = change / (fitted * STEP_CURRENT)

    # bias points over one clean cycle before the first kick
    after = rises[rises > bias_from]
    if after.size < 2 or after[1] > kicks[0]:
        raise BenchError("no whole clean cycle before the first kick")
    times = after[0] + fitted * np.arange(BIAS_POINTS) / BIAS_POINTS
    bias = {name[2:-1]: np.interp(times, time, wave[name]) for name in vectors}
    waves = {name[2:-1]: wave[name] for name in vectors}
    return {"phases": phases, "isf": isf, "period": fitted, "mean_vddr": mean_vddr, "bias": bias,
            "time": time, "waves": waves, "cycle": (after[0], after[1])}


# NOISE DECKS

def run_noise_deck(path):
    """Runs a .noise deck and returns its per-generator table, its printed lines and CPU seconds."""
    log, cpu = deck.batch(path, path.with_suffix(".log"), (r"\berror\b", r"aborted", r"no such plot", r"not found",
                                                           r"solution failed", r"could not be simulated"))
    table = pn.read_noise_table(path.with_suffix(".txt"))
    return table, log, cpu


def noise_control(output, source, table):
    return "\n".join([
        ".control",
        f"noise v({output}) {source} lin 2 {F_FLICKER:.4e} {F_OUT:.4e} 1",
        "setplot noise1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=9",
        f"wrdata {table} all",
        "quit",
        ".endc",
        ".end",
        "",
    ])


def white_and_flicker(table, generator, weight, deck_name):
    total = table.get(f"onoise_{generator}")
    flicker = table.get(f"onoise_{generator}_1overf")
    if total is None or flicker is None:
        raise BenchError(f"{deck_name}: no noise of {generator}")
    # rows: F_FLICKER, then F_OUT; densities are V/sqrt(Hz) of 1 ohm per ampere
    white = max(total[1] ** 2 - flicker[1] ** 2, 0.0) / weight ** 2
    return white, flicker[0] ** 2 * F_FLICKER / weight ** 2


# RING DEVICES

def ring_devices(netlist):
    """(name, drain, source) of every device and resistor of the ring subcircuit."""
    inside = False
    devices = []
    for line in netlist.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == "ring"
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "NnRr":
            devices.append((words[0], words[1], words[3] if words[0][0] in "Nn" else words[2]))
    if not any(name.lower() == "nheader" for name, _, _ in devices):
        raise BenchError("the ring subcircuit has no header device")
    return devices


def ring_node(net):
    """Phase index whose node takes a device's current, 'vddr', or None for a held supply."""
    match = re.fullmatch(r"ph(\d)", net) or re.fullmatch(r"[bf](\d)_\d", net)
    if match:
        return int(match.group(1))
    return "vddr" if net == "vddr" else None


def net_weight(net):
    """How often a net's held current counts in the summed output of the ring's noise decks."""
    node = ring_node(net)
    if node is None:
        return 0
    return 2 if node == "vddr" else 1


def net_sensitivity(net, phase, isf_phases, isf, mean_vddr):
    node = ring_node(net)
    if node is None:
        return 0.0
    if node == "vddr":
        return mean_vddr
    # node k runs k/8 of a period behind ph0 (ph0, ph5, ph2, ph7, ph4, ph1, ph6, ph3 in turn)
    return float(pn.periodic_interp(isf_phases, isf, phase - node / 8))


def noisy_devices(devices):
    """(name, drain, source, weight) of every device whose noise moves the ring's timing.

    A device with both ends on one node or on held supplies is left out. One across two nodes of
    equal weight would cancel in the summed output, so it fails rather than drop out unseen.
    """
    kept = []
    for name, drain, source in devices:
        if ring_node(drain) == ring_node(source):
            continue
        weight = net_weight(drain) - net_weight(source)
        if weight == 0:
            raise BenchError(f"{name} joins {drain} and {source}, whose currents cancel in the summed output")
        kept.append((name, drain, source, weight))
    return kept


def ring_terms(devices, tables, isf_phases, isf, mean_vddr):
    """Sensitivity (s/C), white noise (A^2/Hz) and flicker coefficient (A^2) of every noisy device at
    each bias point, from one noise table a bias point, the points equally spaced over the cycle from
    the rising crossing of ph0."""
    kept = noisy_devices(devices)
    shape = (len(kept), len(tables))
    gains, whites, flickers = np.zeros(shape), np.zeros(shape), np.zeros(shape)
    for point, table in enumerate(tables):
        phase = point / len(tables)
        for row, (device, drain, source, weight) in enumerate(kept):
            generator = f"{device[0].lower()}.xring.{device.lower()}"
            whites[row, point], flickers[row, point] = white_and_flicker(table, generator, weight,
                                                                         f"bias point {point}")
            gains[row, point] = (net_sensitivity(drain, phase, isf_phases, isf, mean_vddr)
                                 - net_sensitivity(source, phase, isf_phases, isf, mean_vddr))
    return kept, gains, whites, flickers


def ring_sums(kept, gains, whites, flickers):
    """Cyclostationary white and flicker sums of the ring's devices and of its header apart."""
    header = np.array([name.lower() == "nheader" for name, *_ in kept])
    return (pn.cyclostationary(gains[~header], whites[~header], flickers[~header]),
            pn.cyclostationary(gains[header], whites[header], flickers[header]))


def ring_decks(env, band, fine, bias):
    """One .noise deck of the ring a bias point, written to the run folder; returns their paths."""
    run = env["dir"]
    vdd = env["vdd"]
    paths = []
    for point in range(BIAS_POINTS):
        lines = [f"* ring noise at bias point {point} of {BIAS_POINTS}", env["header"], env["netlist"],
                 f".option {NOISE_OPTIONS}", f"vdda vdda 0 dc {vdd} ac 1",
                 "xring ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 band0 band1 band2 band3 band4",
                 "+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 vdda 0 ring"]
        lines += level_codes(vdd, band, fine)
        lines += [f"vf{k} ph{k} 0 dc {bias[f'xtop.ph{k}'][point]:.6f}" for k in range(8)]
        lines.append(f"vfr xring.vddr 0 dc {bias['xtop.xring.vddr'][point]:.6f}")
        # the output sums the held currents: a phase node counts once and vddr twice, so that a
        # stage device from vddr to a phase node still shows
        lines.append("hsum0 sum1 0 vf0 1")
        lines += [f"hsum{k} sum{k + 1} sum{k} vf{k} 1" for k in range(1, 8)]
        lines.append("hsumr sum9 sum8 vfr 2")
        name = f"noise_ring_{point:02d}"
        lines.append(noise_control("sum9", "vdda", f"{name}.txt"))
        path = run / f"{name}.sp"
        path.write_text("\n".join(lines))
        paths.append(path)
    return paths


def ring_noise(devices, tables, period_phases, isf, mean_vddr, log):
    """White and flicker sums of the ring and of its header from the ring decks' tables."""
    kept, gains, whites, flickers = ring_terms(devices, tables, period_phases, isf, mean_vddr)
    ring_part, header_part = ring_sums(kept, gains, whites, flickers)
    log(f"ring devices: white {ring_part[0]:.4e} s^2/Hz, flicker {ring_part[1]:.4e} s^2 "
        f"({len(kept) - 1} devices and resistors over {len(tables)} bias points)")
    log(f"header: white {header_part[0]:.4e} s^2/Hz, flicker {header_part[1]:.4e} s^2")
    return ring_part, header_part


# SWITCHING EDGES

def source_name(node):
    return re.sub(r"\W", "_", node)


def edge_decks(env, tag, instance_lines, forced, measured, node_waves, time, window, rate, source,
               guesses=None):
    """One .noise deck for every crossing of the listed nodes inside window, written to the run
    folder; returns each crossing's node, time, window, rate and deck."""
    run = env["dir"]
    vdd = env["vdd"]
    decks = []
    inside = (time >= window[0] - 0.3e-9) & (time <= window[1] + 0.1e-9)
    for node in measured:
        wave = node_waves[node]
        low, high = float(np.min(wave[inside])), float(np.max(wave[inside]))
        swing = high - low
        if swing < 0.2 * vdd:
            continue
        middle = (low + high) / 2
        edges = np.concatenate([crossings(time, wave, middle, "rise"), crossings(time, wave, middle, "fall")])
        for count, at in enumerate(sorted(edges[(edges >= window[0]) & (edges <= window[1])])):
            slope = abs(float(np.interp(at + 1e-12, time, wave) - np.interp(at - 1e-12, time, wave)) / 2e-12)
            if slope == 0:
                raise BenchError(f"{node} crosses with no slope at {at:.4e} s")
            held = {other: float(np.interp(at, time, node_waves[other])) for other in forced}
            held[node] = middle
            safe = source_name(node)
            name = f"noise_{tag}_{safe}_{count}"
            lines = [f"* {tag} noise at the crossing of {node}", env["header"], env["netlist"],
                     f".option {NOISE_OPTIONS}"] + instance_lines
            lines += [f"vf_{source_name(other)} {other} 0 dc {value:.6f}" for other, value in held.items()]
            lines.append(f"hout out 0 vf_{safe} 1")
            if guesses:
                # starting Newton from the transient's own node voltages avoids a slow gmin stepping
                guess_time, guess_waves = guesses
                lines.append(".nodeset " + " ".join(f"v({other})={float(np.interp(at, guess_time, values)):.5f}"
                                                    for other, values in guess_waves.items() if other not in held))
            control = noise_control("out", source, f"{name}.txt")
            control = control.replace(".control\n", f".control\nop\nprint i(vf_{safe})\n", 1)
            lines.append(control)
            path = run / f"{name}.sp"
            path.write_text("\n".join(lines))
            decks.append({"tag": tag, "node": node, "at": at, "window": swing / slope, "rate": rate,
                          "source": f"vf_{safe}", "path": path})
    if not decks:
        raise BenchError(f"no {tag} node crosses inside its window")
    return decks


def edge_terms(decks, results, log):
    """Timing PSD terms of the crossings from their decks' results (table, printed lines, CPU)."""
    if len(results) != len(decks):
        raise BenchError(f"{len(results)} noise results for {len(decks)} crossings")
    terms = []
    for crossing, (table, printed, _) in zip(decks, results):
        name = crossing["path"].stem
        found = re.search(rf"i\({crossing['source']}\)\s*=\s*(\S+)", printed, re.IGNORECASE)
        if not found:
            raise BenchError(f"{name}: no held current printed")
        current = float(found.group(1))
        total = table.get("onoise_spectrum")
        if total is None:
            raise BenchError(f"{name}: no output noise")
        flicker_parts = [values for key, values in table.items() if key.endswith("_1overf")]
        flicker = sum(values[0] ** 2 for values in flicker_parts) * F_FLICKER
        white = max(total[1] ** 2 - sum(values[1] ** 2 for values in flicker_parts), 0.0)
        terms.append((crossing["node"], crossing["window"], current, white, flicker, crossing["rate"]))
        log(f"{crossing['tag']} {crossing['node']} at {crossing['at'] * 1e12:.1f} ps: window "
            f"{crossing['window'] * 1e12:.1f} ps, current {current * 1e6:.1f} uA, white {white:.3e} A^2/Hz, "
            f"flicker {flicker:.3e} A^2")
    return terms


def node_voltages(path):
    """Time and the plain node voltages, keyed by node name, of a wrdata file of every vector."""
    try:
        names = path.read_text().split("\n", 1)[0].split()
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"{path}: {error}") from None
    if not names or names[0] != "time" or data.shape[1] != len(names):
        raise BenchError(f"{path}: header does not match its rows")
    voltages = {}
    for index, name in enumerate(names[1:], start=1):
        if "#" not in name and "(" not in name and "branch" not in name:
            voltages.setdefault(name, data[:, index])
    return data[:, 0], voltages


def reference_run(env, band, strength):
    """Transient of the reference path through one edge, with what its .noise decks need."""
    run = env["dir"]
    vdd = env["vdd"]
    t_stop = REF_RISES[-1] + REF_AFTER
    sel = ([f"vsel0 sel0 0 {vdd}"] + [f"vsel{k} sel{k} 0 0" for k in range(1, 8)]
           + [f"vselb0 selb0 0 0"] + [f"vselb{k} selb{k} 0 {vdd}" for k in range(1, 8)])
    codes = [f"vstr{i} str{i} 0 {vdd if bit else 0}" for i, bit in enumerate(deck.bits(strength, 4))]
    codes += [f"vband{i} band{i} 0 {vdd if bit else 0}" for i, bit in enumerate(deck.bits(band, 5))]
    blocks = [
        "xrefbuf ref vddd refb refbn vddd 0 refbuf",
        "xinjgen refb vdda str0 str1 str2 str3 band0 band1 band2 band3 band4 pulse tsam vdda 0 injgen",
        "xgating pulse sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7",
        "+ selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 ig0 ig1 ig2 ig3 ig4 ig5 ig6 ig7 vdda 0 gating",
        "xinjector ig0 ig1 ig2 ig3 ig4 ig5 ig6 ig7 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 0 injector",
    ]
    # The ring's nodes sit at mid-rail, where the injected pair crosses in lock.
    ring = [f"vph{k} ph{k} 0 {vdd / 2:.4f}" for k in range(8)]
    plates = [f"xinjgen.{side}{stage}_{bit}" for bit in range(5) if not (band >> bit) & 1
              for side in "ab" for stage in range(1, 6)]
    nodes = REFBUF_NODES + INJGEN_NODES
    wr = run / "noise_reference.txt"
    text = deck.deck_head(env, "reference path edge for its timing noise")
    text += "\n".join(["* BLOCKS"] + blocks + sel + codes + ring) + "\n"
    text += deck.reference(vdd, REF_RISES, t_stop)
    text += f".ic v(vdda)={vdd} v(vddd)={vdd} " + " ".join(f"v({plate})={vdd}" for plate in plates) + "\n"
    control = deck.control(wr, ["v(ref)"] + [f"v({node})" for node in nodes], t_stop, T_STEP_MAX)
    text += control.replace("quit\n", "wrdata noise_reference_all.txt all\nquit\n", 1)
    path = run / "noise_reference.sp"
    path.write_text(text)
    wave, cpu = deck.ngspice(path, run / "noise_reference.log", t_stop, wr)
    guesses = node_voltages(run / "noise_reference_all.txt")
    time = wave["time"]
    waves = {node: wave[f"v({node})"] for node in nodes}
    waves["ref"] = wave["v(ref)"]
    refs = crossings(time, waves["ref"], vdd / 2, "rise")
    refs = refs[refs > REF_RISES[-1] - 0.1e-9]
    pulse = waves["pulse"]
    if refs.size != 1 or np.max(pulse[time > refs[0]]) < 0.2 * vdd:
        raise BenchError("the reference path gave no injection pulse on the measured edge")
    late = time > refs[0]
    peak_at = time[late][np.argmax(pulse[late])]
    ends = crossings(time, pulse, np.max(pulse[late]) / 2, "fall")
    ends = ends[ends > peak_at]
    if ends.size == 0:
        raise BenchError("the injection pulse does not end inside the run")
    window = (refs[0] - 20e-12, ends[0] + 5e-12)

    instance = [f"vsupa vdda 0 dc {vdd} ac 1", f"vsupd vddd 0 dc {vdd}"]
    instance += [line for line in blocks if not line.startswith("xretime")] + sel + codes + ring
    return {"instance": instance, "nodes": nodes, "waves": waves, "time": time, "window": window,
            "guesses": guesses, "cpu": cpu}


def reference_decks(env, reference):
    # the reference source is a bench stimulus, so its node is held but not counted
    nodes = reference["nodes"]
    return edge_decks(env, "ref", reference["instance"], ["ref"] + nodes, nodes, reference["waves"],
                      reference["time"], reference["window"], F_REF, "vsupa", reference["guesses"])


def output_buffer_decks(env, kicked):
    vdd = env["vdd"]
    time = kicked["time"]
    waves = dict(kicked["waves"])
    cycle_start, cycle_end = kicked["cycle"]
    clock = waves["clkout"]
    rises = crossings(time, clock, vdd / 2, "rise")
    rises = rises[(rises > cycle_start) & (rises < cycle_end + kicked["period"])]
    if rises.size == 0:
        raise BenchError("clkout does not rise in the clean cycle")
    window = (rises[0] - kicked["period"] / 2, rises[0] + 1e-12)
    rename = {node: node.replace("xtop.", "") for node in OUTBUF_NODES}
    rename.update({f"xtop.ph{k}": f"ph{k}" for k in range(8)})
    waves = {rename[name]: values for name, values in waves.items() if name in rename}
    instance = [f"vsupd vddd 0 dc {vdd} ac 1",
                "xoutbuf ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 clkout vddd 0 outbuf",
                "cserial clkout 0 20f"]
    measured = [rename[node] for node in OUTBUF_NODES]
    forced = [f"ph{k}" for k in range(8)] + measured
    # the ring's nodes are held at their waveforms, and their noise is the ring's own
    return edge_decks(env, "outbuf", instance, forced, measured, waves, time, window, F_OUT, "vsupd")


# BUDGET

def dither_density(beta, fine_gain_hz, edges, fractions=DITHER_FRACTIONS):
    """Timing PSD of the tracker's dither on the offset bins, the mean over where the word falls
    between two fine codes."""
    lines = None
    densities = []
    for fraction in fractions:
        errors = pn.tracker_dither(beta, fine_gain_hz, F_OUT, F_REF, fraction, DITHER_PERIODS)
        lines, density = pn.sequence_psd(errors, F_REF)
        densities.append(density)
    return pn.rebin(lines, np.mean(densities, axis=0), edges)


def measure(env, band, fine, log, submit=run_now):
    """Every run of the noise budget at the measured codes, each handed to submit (function and
    arguments to a future), so that a caller with a pool can run them side by side."""
    from benches.blocks import table_strength
    run = env["dir"]
    try:
        if not (run / "kitcells.sp").is_file() or not (run / ".spiceinit").is_file():
            deck.prepare(run, logic=False)
        strength = table_strength(run, band)
    except subprocess.CalledProcessError as error:
        raise BenchError(f"noise bench set-up failed: {error}") from None
    devices = ring_devices(deck.inline_includes(env["netlist"]))

    # transients first, then the .noise decks that each one sets up
    kick_job = submit(kick_run, env, band, fine)
    reference_job = submit(reference_run, env, band, strength)
    kicked = kick_job.result()
    order = np.argsort(kicked["phases"])
    log("impulse sensitivity of ph0 (phase after its rising crossing: ps per fC): "
        + ", ".join(f"{kicked['phases'][i]:.3f}: {kicked['isf'][i] * 1e-3:+.3f}" for i in order))
    log(f"ring period {kicked['period'] * 1e12:.3f} ps, vddr mean sensitivity "
        f"{kicked['mean_vddr'] * 1e-3:+.4f} ps per fC, kick run {kicked['cpu'] / 60:.2f} CPU minutes")
    ring_jobs = [submit(run_noise_deck, path) for path in ring_decks(env, band, fine, kicked["bias"])]
    outbuf = output_buffer_decks(env, kicked)
    outbuf_jobs = [submit(run_noise_deck, crossing["path"]) for crossing in outbuf]
    reference = reference_job.result()
    ref = reference_decks(env, reference)
    ref_jobs = [submit(run_noise_deck, crossing["path"]) for crossing in ref]

    # results in the order of the log
    ring_results = [job.result() for job in ring_jobs]
    ring_part, header_part = ring_noise(devices, [table for table, _, _ in ring_results], kicked["phases"],
                                        kicked["isf"], kicked["mean_vddr"], log)
    ref_results = [job.result() for job in ref_jobs]
    reference_terms = edge_terms(ref, ref_results, log)
    outbuf_results = [job.result() for job in outbuf_jobs]
    outbuf_terms = edge_terms(outbuf, outbuf_results, log)
    cpu = kicked["cpu"] + reference["cpu"] + sum(seconds for _, _, seconds in
                                                  ring_results + ref_results + outbuf_results)
    return {"kicked": kicked, "ring": ring_part, "header": header_part, "ref": reference_terms,
            "outbuf": outbuf_terms, "cpu_s": cpu}


def budget(env, band, fine, beta, fine_gain_hz, log, submit=run_now):
    """Phase noise by source and integrated jitter at 4.0 GHz integer mode (model estimate)."""
    return assemble(env, measure(env, band, fine, log, submit), beta, fine_gain_hz, log)


def assemble(env, measured, beta, fine_gain_hz, log):
    """The budget through the loop at beta from measure's results, with the phase noise table
    written to the run folder."""
    run = env["dir"]
    kicked = measured["kicked"]
    (ring_white, ring_flicker), (header_white, header_flicker) = measured["ring"], measured["header"]
    reference_terms, outbuf_terms = measured["ref"], measured["outbuf"]

    edges, offsets = pn.offset_bins(BAND[0], BAND[1], BINS)
    high = pn.high_pass(offsets, beta, F_REF)
    low = pn.low_pass(offsets, beta, F_REF)
    densities = {
        "ring": pn.free_timing_psd(ring_white, ring_flicker, offsets) * high,
        "header": pn.free_timing_psd(header_white, header_flicker, offsets) * high,
        "ref": sum(pn.edge_timing_psd(white, flicker, window, current, rate, offsets)
                   for _, window, current, white, flicker, rate in reference_terms) * low,
        "outbuf": sum(pn.edge_timing_psd(white, flicker, window, current, rate, offsets)
                      for _, window, current, white, flicker, rate in outbuf_terms),
    }

    densities["dither"] = dither_density(beta, fine_gain_hz, edges)
    densities["total"] = sum(densities.values())

    figures = {"jitter_ps": pn.integrated_rms(edges, densities["total"]) * 1e12}
    for name in ("ring", "header", "ref", "dither", "outbuf"):
        figures[f"jitter_{name}_ps"] = pn.integrated_rms(edges, densities[name]) * 1e12
    for offset in (1e5, 1e6, 1e7):
        index = int(np.argmin(np.abs(offsets - offset)))
        log(f"L({offset / 1e6:g} MHz): " + ", ".join(
            f"{name} {float(pn.phase_noise_dbc(densities[name][index:index + 1], F_OUT)[0]):.1f}"
            for name in densities) + " dBc/Hz")
    white_only = pn.integrated_rms(edges, pn.free_timing_psd(ring_white, 0.0, offsets) * high)
    flicker_only = pn.integrated_rms(edges, pn.free_timing_psd(0.0, ring_flicker, offsets) * high)
    log(f"ring devices after the high-pass: {white_only * 1e12:.3f} ps from white noise, "
        f"{flicker_only * 1e12:.3f} ps from flicker")
    free = pn.free_timing_psd(ring_white + header_white, ring_flicker + header_flicker, np.array([FOM_OFFSET]))
    free_dbc = float(pn.phase_noise_dbc(free, F_OUT)[0])
    log(f"free-running ring L({FOM_OFFSET / 1e6:g} MHz) {free_dbc:.1f} dBc/Hz, "
        f"high-pass corner {pn.high_pass_corner(beta, F_REF) / 1e6:.2f} MHz at beta {beta:.3f}")
    # The power is the whole analog supply of the kick run, so the idle injection path and the
    # sampler count with the ring and the figure reads a little worse than the ring's own.
    fom = pn.figure_of_merit(free_dbc, F_OUT, FOM_OFFSET, kicked["power"])
    log(f"free-running ring figure of merit {fom:.1f} dBc/Hz from L({FOM_OFFSET / 1e6:g} MHz) at "
        f"{F_OUT / 1e9:.1f} GHz and {kicked['power'] * 1e3:.3f} mW, the analog supply's power in the kick run "
        "(ring, idle injection path and sampler, reference held low)")

    columns = ["ring", "header", "ref", "dither", "outbuf", "total"]
    table = np.column_stack([offsets] + [pn.phase_noise_dbc(densities[name], F_OUT) for name in columns])
    np.savetxt(run / "phase_noise.csv", table, delimiter=",", fmt="%.6g",
               header="offset_hz," + ",".join(f"{name}_dbc_hz" for name in columns), comments="")
    figures["cpu_s"] = measured["cpu_s"]
    return figures


def main():
    parser = argparse.ArgumentParser(description="noise budget at 4.0 GHz integer mode")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--beta", type=float, default=0.13)
    parser.add_argument("--band", type=int)
    parser.add_argument("--fine", type=int)
    parser.add_argument("--gain", type=float, help="fine gain in Hz per code, with --band and --fine")
    args = parser.parse_args()

    def log(text):
        print("# " + text, flush=True)

    from benches import blocks
    env = deck.standalone_environment(args.corner, ROOT / "build/noise" / args.corner)
    deck.prepare(env["dir"], logic=False)
    calibration = 0.0
    if args.band is None or args.fine is None or args.gain is None:
        preset = blocks.find_preset(env, F_OUT, log)
        band, fine, gain, calibration = preset.band, preset.fine, preset.gain, preset.cpu
    else:
        band, fine, gain = args.band, args.fine, args.gain
    log(f"band {band}, fine {fine}, {gain / 1e6:.3f} MHz per code, beta {args.beta}")
    figures = budget(env, band, fine, args.beta, gain, log)
    figures["cpu_noise_min"] = figures.pop("cpu_s") / 60
    figures["cpu_calibration_min"] = calibration / 60
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError, subprocess.CalledProcessError, OSError, ImportError) as error:
        print(f"noise bench failed: {error}", file=sys.stderr)
        sys.exit(1)
