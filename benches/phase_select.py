#!/usr/bin/env python3
import argparse
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import blocks, deck  # noqa: E402
from benches.deck import BenchError, F_REF, T_REF  # noqa: E402
from benches.loop import table_strength  # noqa: E402
from tools.edges import crossings, crossings_diff  # noqa: E402
from tools.measure_error import MeasureError  # noqa: E402
from tools.pulse import min_pulse_pct  # noqa: E402

N_INT = 16
F_OUT = N_INT * F_REF
T_OUT = 1 / F_OUT
T_STEP_MAX = blocks.T_STEP_MAX

# REFERENCE AND SELECT SCHEDULE
# Edge 0 loads the first select into the retime flops on its falling edge with injection still
# off. Injection starts at edge 1, placed so that tsam meets the pointer's crossing, and the select
# then steps once a reference period through every step that the MASH can give.
ARM_EDGE = 0.1e-9
FIRST_INJECTION = 2.5e-9    # earliest; edge 0 falls at 2.1 ns
POINTER = 0
STEPS = [+1, +2, -1, 0]
INJ_EN_AT = ARM_EDGE + T_REF / 2 + 0.2e-9
SELECT_DELAY = 0.5e-9       # after each rising reference edge, as the logic changes seld
TAIL = 1.5e-9               # after the last injection
TIMING_STOP = FIRST_INJECTION + 1.1e-9


def log(text):
    print("# " + text, flush=True)


def pointers():
    values = [POINTER]
    for step in STEPS:
        values.append((values[-1] + step) % 8)
    return values


def code_sources(vdd, band, fine, strength, select_times, inj_en_at):
    """Static band, fine and strength; seld_b and inj_en_b as PWL, every code in complement."""
    lines = ["* CODES"]
    for name, value, width in (("band_b", band, 5), ("fine_b", fine, 8), ("str_b", strength, 4)):
        for i, bit in enumerate(deck.bits(value, width)):
            lines.append(f"v{name}{i} {name}{i} 0 {0 if bit else vdd}")
    for k in range(8):
        points = [(0.0, 0.0 if k == POINTER else vdd)]
        for time, pointer in zip(select_times, pointers()[1:]):
            level = 0.0 if k == pointer else vdd
            if level != points[-1][1]:
                points += [(time, points[-1][1]), (time + 20e-12, level)]
        lines.append(f"vseld_b{k} seld_b{k} 0 PWL(" + " ".join(f"{t:.5e} {v:.4f}" for t, v in points) + ")")
    if inj_en_at is None:
        lines.append(f"vinj_en_b inj_en_b 0 {vdd}")
    else:
        lines.append(f"vinj_en_b inj_en_b 0 PWL(0 {vdd} {inj_en_at:.5e} {vdd} {inj_en_at + 20e-12:.5e} 0)")
    lines.append(f"vrst_b rst_b 0 {vdd}")
    return "\n".join(lines) + "\n"


# TIMING RUN

def timing_run(env, band, fine, strength):
    """Injection off: ring crossings up to the first injection and the delay from ref to tsam."""
    run = env["dir"]
    vdd = env["vdd"]
    rises = [ARM_EDGE, FIRST_INJECTION]
    deck_path = run / "timing.sp"
    wr = run / "timing.txt"
    text = deck.deck_head(env, f"select timing run, band {band} fine {fine}")
    text += deck.top_instance()
    text += deck.reference(vdd, rises, TIMING_STOP)
    text += code_sources(vdd, band, fine, strength, [], None)
    text += deck.ring_kick(vdd)
    text += deck.control(wr, ["v(xtop.ph0)", "v(xtop.ph4)", "v(tsam)"], TIMING_STOP, T_STEP_MAX)
    deck_path.write_text(text)
    wave, cpu = deck.ngspice(deck_path, run / "timing.log", TIMING_STOP, wr)
    t = wave["time"]
    tsam = crossings(t, wave["v(tsam)"], vdd / 2, "rise")
    tsam = tsam[tsam > FIRST_INJECTION - 0.2e-9]
    if tsam.size != 1:
        raise BenchError(f"expected one tsam edge after the reference edge at "
                         f"{FIRST_INJECTION * 1e9:.2f} ns, found {tsam.size}")
    ring = crossings_diff(t, wave[f"v(xtop.ph{POINTER})"], wave[f"v(xtop.ph{POINTER + 4})"], "rise")
    return ring, tsam[0] - FIRST_INJECTION, cpu


def first_injection_edge(ring, tsam_delay):
    for crossing in ring:
        edge = crossing - tsam_delay
        if edge >= FIRST_INJECTION:
            return edge
    raise BenchError("the timing run ends before a ring crossing that the first injection can meet")


# SELECT RUN

def select_run(env, band, fine, strength, first):
    run = env["dir"]
    vdd = env["vdd"]
    injections = [first + k * T_REF for k in range(len(STEPS) + 1)]
    rises = [ARM_EDGE] + injections
    select_times = [edge + SELECT_DELAY for edge in injections[:-1]]
    t_stop = injections[-1] + TAIL
    deck_path = run / "select.sp"
    wr = run / "select.txt"
    vectors = (["v(clkout)", "v(tsam)", "v(xtop.ph0)", "v(xtop.ph4)", "v(xtop.pulse)"]
               + [f"v(xtop.ig{k})" for k in range(8)])
    text = deck.deck_head(env, f"select steps {STEPS} at band {band} fine {fine} strength {strength}")
    text += deck.top_instance()
    text += deck.reference(vdd, rises, t_stop)
    text += code_sources(vdd, band, fine, strength, select_times, INJ_EN_AT)
    text += deck.ring_kick(vdd)
    text += deck.control(wr, vectors, t_stop, T_STEP_MAX)
    deck_path.write_text(text)
    wave, cpu = deck.ngspice(deck_path, run / "select.log", t_stop, wr)
    return wave, injections, t_stop, cpu


def injected_nodes(wave, vdd, injections):
    """Injector gate that carries the pulse after each injection edge, to check the select path."""
    nodes = []
    for edge in injections:
        window = (wave["time"] > edge) & (wave["time"] < edge + T_REF / 2)
        peaks = [wave[f"v(xtop.ig{k})"][window].max() for k in range(8)]
        best = max(range(8), key=lambda k: peaks[k])
        if peaks[best] < vdd / 4:
            raise BenchError(f"no injector gate rises after the reference edge at {edge * 1e9:.3f} ns")
        nodes.append(best)
    return nodes


def figures(wave, vdd, injections, t_stop):
    nodes = injected_nodes(wave, vdd, injections)
    if nodes != pointers():
        raise BenchError(f"pulses reached injectors {nodes}, the select schedule is {pointers()}")
    t = wave["time"]
    rises = crossings(t, wave["v(clkout)"], vdd / 2, "rise")
    falls = crossings(t, wave["v(clkout)"], vdd / 2, "fall")
    pulse = min_pulse_pct(rises, falls, T_OUT, injections[1])
    log(f"shortest output pulse {pulse.level}, {pulse.width * 1e12:.2f} ps at {pulse.start * 1e9:.4f} ns")
    tsam = crossings(t, wave["v(tsam)"], vdd / 2, "rise")
    ring = crossings_diff(t, wave["v(xtop.ph0)"], wave["v(xtop.ph4)"], "rise")
    first_tsam = tsam[tsam > injections[0]][0]
    nearest = ring[abs(ring - first_tsam).argmin()]
    return {"min_pulse_pct": pulse.pct, "start_error_ps": (first_tsam - nearest) * 1e12}


def main():
    env = deck.environment()
    run = env["dir"]
    vdd = env["vdd"]
    deck.prepare(run, logic=False)

    band, fine, gain, cpu = blocks.calibrate(env, F_OUT, log)
    strength = table_strength(run, band)
    log(f"band {band}, fine {fine}, {gain / 1e6:.3f} MHz per code, strength {strength}")
    ring, tsam_delay, cpu_timing = timing_run(env, band, fine, strength)
    cpu += cpu_timing
    first = first_injection_edge(ring, tsam_delay)
    log(f"ref to tsam {tsam_delay * 1e12:.1f} ps, first injection edge {first * 1e9:.4f} ns, "
        f"pointers {pointers()}")

    wave, injections, t_stop, cpu_select = select_run(env, band, fine, strength, first)
    cpu += cpu_select
    result = figures(wave, vdd, injections, t_stop)
    print(f"band = {band}")
    print(f"fine = {fine}")
    print(f"strength = {strength}")
    print(f"tsam_delay_ps = {tsam_delay * 1e12:.2f}")
    print(f"start_error_ps = {result['start_error_ps']:.2f}")
    print(f"min_pulse_pct = {result['min_pulse_pct']:.3f}")
    print(f"cpu_select_min = {cpu_select / 60:.2f}")
    print(f"cpu_min = {cpu / 60:.2f}")


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="select bench, run by signoff")
    parser.parse_args()
    try:
        main()
    except (BenchError, MeasureError, subprocess.CalledProcessError, OSError) as error:
        print(f"select bench failed: {error}", file=sys.stderr)
        sys.exit(1)
