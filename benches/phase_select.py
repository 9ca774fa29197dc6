#!/usr/bin/env python3
import argparse
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from benches import blocks, deck  # noqa: E402
from benches.deck import BenchError, F_REF  # noqa: E402
from tools.edges import crossings, crossings_diff  # noqa: E402
from tools.measure_error import MeasureError  # noqa: E402
from tools.pulse import min_pulse_pct  # noqa: E402

N_INT = 16
F_OUT = N_INT * F_REF
T_OUT = 1 / F_OUT
T_STEP_MAX = blocks.T_STEP_MAX

# REFERENCE AND SELECT SCHEDULE
# A short arming edge loads the first select into the retime flops on its falling edge with
# injection still off. Injection starts at the next edge, placed so that tsam meets the pointer's
# crossing, and the select then steps once an edge through every step that the MASH can give.
# The edges are four ring periods apart in place of sixteen. Every row reads the gate pulse of
# each edge and the output cycles right after it, and the ring runs free between edges, so the
# twelve periods left out would only add run time. refb stays high for half of the spacing. The
# gate pulse is over 0.24 ns (tt) to 0.26 ns (ss) after the edge and refb falls about 0.54 ns
# after it, so the retime still loads well clear of the pulse and of the next edge.
ARM_EDGE = 0.1e-9
ARM_HIGH = 0.2e-9
INJ_EN_DELAY = 0.1e-9       # after the arming edge falls, and again before the first injection
EARLIEST_INJECTION = ARM_EDGE + ARM_HIGH + 2 * INJ_EN_DELAY
POINTER = 0
STEPS = [+1, +2, -1, 0]
RING_PERIODS = 4            # between reference edges
TAIL = 0.5e-9               # after the last injection
START_LIMIT = 5e-12         # tsam against the pointer's crossing at the first injection

# SELECT DRIVER
# The logic changes seld from a flop on the rising edge of refb, and hands it over in complement
# (QN). A kit flop into the IP's seld driver gives its delay and edge at the corner, and the
# select run moves seld_b by that much after its own refb edges. The logic's clock tree would
# only add to this delay.
FLOP_CELL = "DFFHQNx1_ASAP7_75t_R"
LOAD_CELL = "INVx1_ASAP7_75t_R"
ROUTE_CAP = "1f"            # seld_b route from the logic to the IP, scaled by cfac
FLOP_EDGES = [0.1e-9, 0.5e-9, 0.9e-9]
FLOP_HIGH = 0.2e-9
FLOP_STOP = 1.2e-9
EDGE_MATCH = 1e-12          # refb edges of the select run against the preset's timing run
GATE_LEVEL = 0.25           # of vdd, peak that counts as a pulse on an injector gate
GATE_SPAN = 0.45e-9         # window after each edge, inside the tail


def log(text):
    print("# " + text, flush=True)


def pointers():
    values = [POINTER]
    for step in STEPS:
        values.append((values[-1] + step) % 8)
    return values


def ramp(edge):
    """Full swing time of a linear edge with the given 10 to 90 % time."""
    return edge / 0.8


def select_levels(vdd, select_edges, driver):
    """PWL points of every seld_b input: the new pointer falls and the old one rises after its refb edge."""
    levels = [[(0.0, 0.0 if k == POINTER else vdd)] for k in range(8)]
    for edge, old, new in zip(select_edges, pointers(), pointers()[1:]):
        if new == old:
            continue
        for k, level, delay, width in ((old, vdd, driver["rise_delay"], ramp(driver["rise_edge"])),
                                       (new, 0.0, driver["fall_delay"], ramp(driver["fall_edge"]))):
            middle = edge + delay
            levels[k] += [(middle - width / 2, levels[k][-1][1]), (middle + width / 2, level)]
    return levels


def code_sources(vdd, band, fine, strength, select_edges, driver, inj_en_at):
    """Static band, fine and strength; seld_b and inj_en_b as PWL, every code in complement."""
    lines = ["* CODES"]
    for name, value, width in (("band_b", band, 5), ("fine_b", fine, 8), ("str_b", strength, 4)):
        for i, bit in enumerate(deck.bits(value, width)):
            lines.append(f"v{name}{i} {name}{i} 0 {0 if bit else vdd}")
    for k, points in enumerate(select_levels(vdd, select_edges, driver)):
        lines.append(f"vseld_b{k} seld_b{k} 0 PWL(" + " ".join(f"{t:.6e} {v:.4f}" for t, v in points) + ")")
    lines.append(f"vinj_en_b inj_en_b 0 PWL(0 {vdd} {inj_en_at:.5e} {vdd} {inj_en_at + 20e-12:.5e} 0)")
    lines.append(f"vrst_b rst_b 0 {vdd}")
    return "\n".join(lines) + "\n"


def edge_time(t, v, vdd, direction):
    """10 to 90 % time of the first edge in the given direction."""
    low = crossings(t, v, 0.1 * vdd, direction)
    high = crossings(t, v, 0.9 * vdd, direction)
    if low.size == 0 or high.size == 0:
        raise BenchError(f"no whole {direction} edge")
    return abs(high[0] - low[0])


def reference(vdd, edges, t_stop):
    """Reference source PWL from (rise, high time) pairs, 50 % of each edge at the given time."""
    points = [(0.0, 0.0)]
    for rise, high in edges:
        for time, level in ((rise - deck.EDGE / 2, 0.0), (rise + deck.EDGE / 2, vdd),
                            (rise + high - deck.EDGE / 2, vdd), (rise + high + deck.EDGE / 2, 0.0)):
            if time <= points[-1][0]:
                raise BenchError(f"reference edges overlap at {time * 1e9:.4f} ns")
            points.append((time, level))
    points.append((max(t_stop, points[-1][0] + deck.EDGE), 0.0))
    return "\n".join([
        "* REFERENCE",
        "vrefsrc refsrc 0 PWL(" + " ".join(f"{time:.6e} {level:.4f}" for time, level in points) + ")",
        f"rrefsrc refsrc ref {deck.REF_IMPEDANCE}",
        "",
    ])


# INJECTION EDGES

def injection_edges(ring, tsam_delay, earliest, count, spacing):
    """Reference edges that put tsam on the pointer's crossings, every spacing crossings from the
    first that an edge at or after earliest can meet."""
    ring = np.asarray(ring, dtype=float)
    if ring.ndim != 1 or np.any(np.diff(ring) <= 0):
        raise BenchError("ring crossings must be an increasing 1-D array")
    if count < 1 or spacing < 1:
        raise BenchError(f"need one edge or more and a spacing of one crossing or more ({count}, {spacing})")
    first = np.flatnonzero(ring - tsam_delay >= earliest)
    if first.size == 0:
        raise BenchError(f"no ring crossing after {(earliest + tsam_delay) * 1e9:.3f} ns in the timing run")
    chosen = first[0] + spacing * np.arange(count)
    if chosen[-1] >= ring.size:
        raise BenchError(f"the timing run holds {ring.size} crossings, the last edge needs crossing {chosen[-1]}")
    return [float(time) for time in ring[chosen] - tsam_delay]


# FLOP RUN

def flop_run(env, clock_edge):
    """Clock to QN of the kit flop into the seld driver, on a clock with refb's edge."""
    run = env["dir"]
    vdd = env["vdd"]
    cells = run / "flop_cells.sp"
    subprocess.run([sys.executable, str(ROOT / "tools/kitcells.py"), "-o", str(cells), FLOP_CELL, LOAD_CELL],
                   check=True)
    width = ramp(clock_edge)
    clock = [(0.0, 0.0)]
    for rise in FLOP_EDGES:
        for time, level in ((rise - width / 2, 0.0), (rise + width / 2, vdd),
                            (rise + FLOP_HIGH - width / 2, vdd), (rise + FLOP_HIGH + width / 2, 0.0)):
            clock.append((time, level))
    # D is taken low, high, low by the three edges, so QN falls at the second and rises at the third
    data_high, data_low = FLOP_EDGES[0] + FLOP_HIGH, FLOP_EDGES[1] + FLOP_HIGH
    data = [(0.0, 0.0), (data_high, 0.0), (data_high + 20e-12, vdd), (data_low, vdd), (data_low + 20e-12, 0.0)]
    deck_path = run / "flop.sp"
    wr = run / "flop.txt"
    text = "\n".join([
        f"* seld flop, {FLOP_CELL} into {LOAD_CELL}",
        env["header"],
        f".include {cells.resolve()}",
        ".option method=trap klu",
        f"vdd vdd 0 {vdd}",
        "vclk clk 0 PWL(" + " ".join(f"{t:.6e} {v:.4f}" for t, v in clock) + ")",
        "vd d 0 PWL(" + " ".join(f"{t:.6e} {v:.4f}" for t, v in data) + ")",
        f"xflop 0 vdd clk d seld_b {FLOP_CELL}",
        f"croute seld_b 0 {{{ROUTE_CAP}*cfac}}",
        f"xdriver 0 vdd seld_b seld {LOAD_CELL}",
        "cseld seld 0 {0.15f*cfac}",
        "",
    ])
    text += deck.control(wr, ["v(clk)", "v(seld_b)"], FLOP_STOP, T_STEP_MAX)
    deck_path.write_text(text)
    wave, cpu = deck.ngspice(deck_path, run / "flop.log", FLOP_STOP, wr)
    t = wave["time"]
    clocks = crossings(t, wave["v(clk)"], vdd / 2, "rise")
    if clocks.size != len(FLOP_EDGES):
        raise BenchError(f"flop run: {clocks.size} clock edges, expected {len(FLOP_EDGES)}")
    driver = {}
    for name, direction, clock in (("fall", "fall", clocks[1]), ("rise", "rise", clocks[2])):
        after = (t > clock) & (t < clock + FLOP_HIGH)
        edges = crossings(t[after], wave["v(seld_b)"][after], vdd / 2, direction)
        if edges.size != 1:
            raise BenchError(f"flop run: QN does not {direction} once after the clock at {clock * 1e9:.2f} ns")
        driver[f"{name}_delay"] = edges[0] - clock
        driver[f"{name}_edge"] = edge_time(t[after], wave["v(seld_b)"][after], vdd, direction)
    return driver, cpu


# SELECT RUN

def select_run(env, preset, injections, driver):
    run = env["dir"]
    vdd = env["vdd"]
    high = (injections[1] - injections[0]) / 2
    inj_en_at = ARM_EDGE + ARM_HIGH + INJ_EN_DELAY
    if inj_en_at + INJ_EN_DELAY > injections[0]:
        raise BenchError(f"injection enabled at {inj_en_at * 1e9:.3f} ns, too close to the first "
                         f"injection at {injections[0] * 1e9:.3f} ns")
    select_edges = [edge + preset.refb_delay for edge in injections[:-1]]
    t_stop = injections[-1] + TAIL
    deck_path = run / "select.sp"
    wr = run / "select.txt"
    vectors = (["v(clkout)", "v(tsam)", "v(refb)", "v(xtop.ph0)", "v(xtop.ph4)", "v(xtop.pulse)"]
               + [f"v(xtop.ig{k})" for k in range(8)])
    text = deck.deck_head(env, f"select steps {STEPS} at band {preset.band} fine {preset.fine} "
                               f"strength {preset.strength}")
    text += deck.top_instance()
    text += reference(vdd, [(ARM_EDGE, ARM_HIGH)] + [(edge, high) for edge in injections], t_stop)
    text += code_sources(vdd, preset.band, preset.fine, preset.strength, select_edges, driver, inj_en_at)
    text += deck.ring_kick(vdd, preset.band, preset.fine)
    text += deck.control(wr, vectors, t_stop, T_STEP_MAX)
    deck_path.write_text(text)
    wave, cpu = deck.ngspice(deck_path, run / "select.log", t_stop, wr)
    refb = crossings(wave["time"], wave["v(refb)"], vdd / 2, "rise")
    for edge in select_edges:
        nearest = refb[abs(refb - edge).argmin()] if refb.size else np.inf
        if abs(nearest - edge) > EDGE_MATCH:
            raise BenchError(f"refb rose at {nearest * 1e9:.4f} ns in the select run, "
                             f"{edge * 1e9:.4f} ns from the preset's timing run")
    return wave, cpu


# INJECTOR GATES

def gate_pulses(t, gates, edges, span):
    """Peak and area of every injector gate from each edge for span; arrays of edges by gates."""
    t = np.asarray(t, dtype=float)
    gates = np.asarray(gates, dtype=float)
    if t.ndim != 1 or gates.ndim != 2 or gates.shape[1] != t.size:
        raise MeasureError(f"gate waveforms of shape {gates.shape} do not match {t.size} time points")
    if not np.all(np.isfinite(gates)) or not np.all(np.isfinite(t)):
        raise MeasureError("gate waveforms hold a non-finite value")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time is not strictly increasing")
    if span <= 0:
        raise MeasureError(f"window must be positive ({span})")
    peaks = np.empty((len(edges), gates.shape[0]))
    areas = np.empty_like(peaks)
    for j, edge in enumerate(edges):
        if edge < t[0] or edge + span > t[-1]:
            raise MeasureError(f"window at {edge:.6g} s runs outside the waveform")
        inside = (t >= edge) & (t <= edge + span)
        if np.count_nonzero(inside) < 3:
            raise MeasureError(f"window at {edge:.6g} s holds fewer than three samples")
        peaks[j] = gates[:, inside].max(axis=1)
        areas[j] = np.trapezoid(gates[:, inside], t[inside], axis=1)
    return peaks, areas


def injector_check(peaks, areas, scheduled, level):
    """Pulses on gates off the schedule, scheduled gates left without one, and the least scheduled area in %
    of the largest."""
    peaks = np.asarray(peaks, dtype=float)
    areas = np.asarray(areas, dtype=float)
    if peaks.ndim != 2 or peaks.shape != areas.shape:
        raise MeasureError(f"peaks {peaks.shape} and areas {areas.shape} differ")
    if len(scheduled) != peaks.shape[0]:
        raise MeasureError(f"{len(scheduled)} scheduled gates for {peaks.shape[0]} edges")
    if any(not 0 <= k < peaks.shape[1] for k in scheduled):
        raise MeasureError(f"scheduled gate out of range in {list(scheduled)}")
    pulsed = peaks >= level
    rows = np.arange(peaks.shape[0])
    own = np.zeros_like(pulsed)
    own[rows, list(scheduled)] = True
    wrong = int(np.count_nonzero(pulsed & ~own))
    missing = int(np.count_nonzero(~pulsed[rows, list(scheduled)]))
    scheduled_areas = areas[rows, list(scheduled)]
    if scheduled_areas.max() <= 0:
        raise MeasureError("no scheduled gate carries a pulse")
    least = 100 * max(scheduled_areas.min(), 0.0) / scheduled_areas.max()
    return wrong, missing, float(least)


def figures(wave, vdd, injections):
    t = wave["time"]
    gates = [wave[f"v(xtop.ig{k})"] for k in range(8)]
    peaks, areas = gate_pulses(t, gates, injections, GATE_SPAN)
    wrong, missing, least = injector_check(peaks, areas, pointers(), GATE_LEVEL * vdd)
    fired = [[k for k in range(8) if peaks[j, k] >= GATE_LEVEL * vdd] for j in range(len(injections))]
    log(f"gates pulsed {fired}, select schedule {pointers()}")
    rises = crossings(t, wave["v(clkout)"], vdd / 2, "rise")
    falls = crossings(t, wave["v(clkout)"], vdd / 2, "fall")
    pulse = min_pulse_pct(rises, falls, T_OUT, injections[1])
    log(f"shortest output pulse {pulse.level}, {pulse.width * 1e12:.2f} ps at {pulse.start * 1e9:.4f} ns")
    tsam = crossings(t, wave["v(tsam)"], vdd / 2, "rise")
    ring = crossings_diff(t, wave["v(xtop.ph0)"], wave["v(xtop.ph4)"], "rise")
    first_tsam = tsam[tsam > injections[0]][0]
    nearest = ring[abs(ring - first_tsam).argmin()]
    return {"min_pulse_pct": pulse.pct, "start_error_ps": (first_tsam - nearest) * 1e12,
            "wrong_gate_pulses": wrong, "missing_gate_pulses": missing, "least_gate_area_pct": least}


def main():
    env = deck.environment()
    run = env["dir"]
    vdd = env["vdd"]
    deck.prepare(run, logic=False)

    preset = blocks.find_preset(env, F_OUT, log)
    injections = injection_edges(preset.ring, preset.tsam_delay, EARLIEST_INJECTION, len(STEPS) + 1,
                                 RING_PERIODS)
    log(f"ref to tsam {preset.tsam_delay * 1e12:.1f} ps, ref to refb {preset.refb_delay * 1e12:.1f} ps "
        f"({preset.refb_edge * 1e12:.1f} ps edge), injection edges "
        + ", ".join(f"{edge * 1e9:.4f}" for edge in injections) + f" ns, pointers {pointers()}")
    driver, cpu_flop = flop_run(env, preset.refb_edge)
    log(f"refb to seld_b {driver['fall_delay'] * 1e12:.1f} ps falling ({driver['fall_edge'] * 1e12:.1f} ps edge), "
        f"{driver['rise_delay'] * 1e12:.1f} ps rising ({driver['rise_edge'] * 1e12:.1f} ps edge)")

    wave, cpu_select = select_run(env, preset, injections, driver)
    result = figures(wave, vdd, injections)
    print(f"band = {preset.band}")
    print(f"fine = {preset.fine}")
    print(f"strength = {preset.strength}")
    print(f"ring_offset_mhz = {(preset.f_ring - F_OUT) / 1e6:.3f}")
    print(f"tsam_delay_ps = {preset.tsam_delay * 1e12:.2f}")
    print(f"refb_delay_ps = {preset.refb_delay * 1e12:.2f}")
    print(f"seld_fall_delay_ps = {driver['fall_delay'] * 1e12:.2f}")
    print(f"seld_rise_delay_ps = {driver['rise_delay'] * 1e12:.2f}")
    print(f"start_error_ps = {result['start_error_ps']:.2f}")
    print(f"wrong_gate_pulses = {result['wrong_gate_pulses']}")
    print(f"missing_gate_pulses = {result['missing_gate_pulses']}")
    print(f"least_gate_area_pct = {result['least_gate_area_pct']:.2f}")
    print(f"min_pulse_pct = {result['min_pulse_pct']:.3f}")
    print(f"cpu_preset_min = {preset.cpu / 60:.2f}")
    print(f"cpu_flop_min = {cpu_flop / 60:.2f}")
    print(f"cpu_select_min = {cpu_select / 60:.2f}")
    print(f"cpu_min = {(preset.cpu + cpu_flop + cpu_select) / 60:.2f}")
    if abs(result["start_error_ps"]) > START_LIMIT * 1e12:
        raise BenchError(f"tsam met the ring {result['start_error_ps']:.2f} ps from the pointer's crossing at "
                         "the first injection, so the steps are not the scheduled eighths")


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="select bench, run by signoff")
    parser.parse_args()
    try:
        main()
    except (BenchError, MeasureError, subprocess.CalledProcessError, OSError) as error:
        print(f"select bench failed: {error}", file=sys.stderr)
        sys.exit(1)
