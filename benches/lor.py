#!/usr/bin/env python3
import argparse
import json
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import blocks, deck  # noqa: E402
from benches.deck import BenchError, EDGE, F_REF, REF_IMPEDANCE, T_REF  # noqa: E402
from tools.edges import crossings, crossings_diff  # noqa: E402
from tools.loop_measure import phase_errors  # noqa: E402
from tools.lor import code_changes, flag_periods, pulses_between  # noqa: E402
from tools.measure_error import MeasureError  # noqa: E402
from tools.pulse import min_pulse_pct  # noqa: E402
from tools.waveform import read_wrdata  # noqa: E402

N_INT = 16
F_OUT = N_INT * F_REF
T_OUT = 1 / F_OUT
T_STEP_MAX = blocks.T_STEP_MAX

# REFERENCE
# The arm edge rises in reset and falls just after it, which loads inj_en and the select. The
# injections follow one period apart from the first ring crossing that tsam can meet, and then
# the reference stops low. One stray edge comes after the flag, and the reference returns for
# good a quarter period off the old grid.
ARM_RISE = 0.1e-9
ARM_HIGH = 0.35e-9          # falls 0.13 ns after the reset release
EARLIEST_INJECTION = 0.7e-9
INJECTIONS = 4
STRAY_AFTER = 3.5           # periods after the last injection; the flag comes near 2.6
RETURN_AFTER = 4.25
RETURN_EDGES = 1
TAIL = 0.6e-9

CODES = {
    "band": [f"v(xtop.band{i})" for i in range(5)],
    "fine": [f"v(xtop.fine{i})" for i in range(8)],
    "str": [f"v(xtop.str{i})" for i in range(4)],
}
GATE_NODES = [f"v(xtop.ig{k})" for k in range(8)]


def log(text):
    print("# " + text, flush=True)


def logic_args(preset):
    # The wrapper writes the next band on the first injection edge. It reaches the reference domain
    # on the stray edge and shows as a band change unless the hold keeps it out.
    return {"fcw": N_INT << 16, "manual": 1, "band": preset.band, "fine": preset.fine,
            "str": preset.strength, "track": 1, "pointer": 0, "write_band": written_band(preset.band)}


def written_band(band):
    return band + 1 if band < 31 else band - 1


# SCHEDULE

def schedule(preset):
    first = blocks.ring_crossing_after(preset.ring, EARLIEST_INJECTION + preset.tsam_delay,
                                       1 / preset.f_ring) - preset.tsam_delay
    injections = [first + k * T_REF for k in range(INJECTIONS)]
    last = injections[-1]
    stray = last + STRAY_AFTER * T_REF
    returns = [last + (RETURN_AFTER + k) * T_REF for k in range(RETURN_EDGES)]
    return {"arm": ARM_RISE, "injections": injections, "stray": stray, "returns": returns,
            "stop": returns[-1] + TAIL}


def reference(vdd, plan):
    """Reference source: the arm pulse, then every later edge high for half a period."""
    pulses = ([(plan["arm"], ARM_HIGH)]
              + [(rise, T_REF / 2) for rise in plan["injections"] + [plan["stray"]] + plan["returns"]])
    points = [(0.0, 0.0)]
    for rise, high in pulses:
        fall = rise + high
        for time, level in ((rise - EDGE / 2, 0.0), (rise + EDGE / 2, vdd),
                            (fall - EDGE / 2, vdd), (fall + EDGE / 2, 0.0)):
            if time <= points[-1][0]:
                raise BenchError(f"reference edges overlap at {time * 1e9:.3f} ns")
            points.append((time, level))
    if points[-1][0] < plan["stop"]:
        points.append((plan["stop"], points[-1][1]))
    pwl = " ".join(f"{time:.6e} {level:.4f}" for time, level in points)
    return "\n".join(["* REFERENCE", f"vrefsrc refsrc 0 PWL({pwl})", f"rrefsrc refsrc ref {REF_IMPEDANCE}", ""])


# RUN

def lor_run(env, preset, plan):
    run = env["dir"]
    vdd = env["vdd"]
    deck_path = run / "lor.sp"
    wr = run / "lor.txt"
    vectors = (["v(ref)", "v(clkout)", "v(tsam)", "v(flag_lor)", "v(xtop.inj_en)", "v(xtop.ph0)", "v(xtop.ph4)"]
               + GATE_NODES + [name for bits in CODES.values() for name in bits])
    text = deck.deck_head(env, f"loss of reference at band {preset.band} fine {preset.fine}")
    text += deck.top_instance()
    text += reference(vdd, plan)
    text += deck.cosim(vdd, logic_args(preset), enable_at=ARM_RISE + 0.1e-9)
    text += deck.ring_kick(vdd, preset.band, preset.fine)
    text += deck.control(wr, vectors, plan["stop"], T_STEP_MAX)
    deck_path.write_text(text)
    return deck.ngspice(deck_path, run / "lor.log", plan["stop"], wr)


# FIGURES

def figures(wave, vdd, plan):
    t = wave["time"]
    scheduled = [plan["arm"]] + plan["injections"] + [plan["stray"]] + plan["returns"]
    reference_edges = crossings(t, wave["v(ref)"], vdd / 2, "rise")
    if reference_edges.size != len(scheduled) or np.max(np.abs(reference_edges - scheduled)) > 20e-12:
        raise BenchError(f"{reference_edges.size} reference edges in the run against {len(scheduled)} set")
    injections = reference_edges[1:1 + INJECTIONS]
    stray = reference_edges[1 + INJECTIONS]
    back = reference_edges[2 + INJECTIONS]

    # ring against tsam at the injections
    tsam = crossings(t, wave["v(tsam)"], vdd / 2, "rise")
    tsam = tsam[(tsam > injections[0]) & (tsam < injections[-1] + T_REF / 2)]
    ring = crossings_diff(t, wave["v(xtop.ph0)"], wave["v(xtop.ph4)"], "rise")
    if tsam.size != INJECTIONS:
        raise BenchError(f"{tsam.size} tsam edges at the {INJECTIONS} injections")
    errors = phase_errors(tsam, ring, T_OUT)
    log("error at each injection, tsam less the nearest ring crossing: "
        + ", ".join(f"{error * 1e12:+.2f} ps" for error in errors))

    # flag
    flag_rises = crossings(t, wave["v(flag_lor)"], vdd / 2, "rise")
    flag_falls = crossings(t, wave["v(flag_lor)"], vdd / 2, "fall")
    periods = flag_periods(injections, flag_rises, T_REF)
    t_flag = float(flag_rises[0])
    if t_flag >= stray:
        raise BenchError(f"the flag came {periods:.2f} periods after the last edge, after the stray edge "
                         f"at {STRAY_AFTER} periods, so the stray edge tests nothing")
    if flag_falls[flag_falls > t_flag].size or flag_rises.size > 1:
        log(f"the flag rose at {', '.join(f'{x * 1e9:.3f}' for x in flag_rises)} ns and fell at "
            f"{', '.join(f'{x * 1e9:.3f}' for x in flag_falls)} ns")

    # pulses from the flag until injection is enabled again
    enable = crossings(t, wave["v(xtop.inj_en)"], vdd / 2, "rise")
    if enable.size == 0 or enable[0] > injections[0]:
        raise BenchError("inj_en did not rise before the first injection")
    again = enable[enable > t_flag]
    t_end = float(again[0]) if again.size else float(t[-1])
    gates = [wave[name] for name in GATE_NODES]
    before = pulses_between(t, gates, float(enable[0]), t_flag, vdd)
    if before != INJECTIONS:
        raise BenchError(f"{before} gate pulses before the flag against {INJECTIONS} injections")
    pulses = pulses_between(t, gates, t_flag, t_end, vdd)

    # codes from the flag until the reference is back for good
    codes = [[wave[name] for name in bits] for bits in CODES.values()]
    changes = code_changes(t, codes, t_flag, float(back), vdd)
    changes_before = code_changes(t, codes, float(enable[0]), t_flag, vdd)

    clock_rises = crossings(t, wave["v(clkout)"], vdd / 2, "rise")
    clock_falls = crossings(t, wave["v(clkout)"], vdd / 2, "fall")
    pulse = min_pulse_pct(clock_rises, clock_falls, T_OUT, float(injections[0]))
    log(f"flag at {t_flag * 1e9:.3f} ns, last injection at {injections[-1] * 1e9:.3f} ns, stray edge at "
        f"{stray * 1e9:.3f} ns, back for good at {back * 1e9:.3f} ns, pulses counted to {t_end * 1e9:.3f} ns")
    log(f"{before} gate pulses and {changes_before} code changes before the flag, shortest output pulse "
        f"{pulse.level} at {pulse.start * 1e9:.3f} ns")
    if changes_before:
        raise BenchError(f"{changes_before} code changes before the flag, where the codes must stay at the preset")
    return {"flag_periods": periods, "pulses_after_flag": pulses, "code_changes": changes,
            "min_pulse_pct": pulse.pct}


def main():
    env = deck.environment()
    run = env["dir"]
    deck.prepare(run)

    preset = blocks.find_preset(env, F_OUT, log)
    plan = schedule(preset)
    (run / "lor_schedule.json").write_text(json.dumps(plan))
    log(f"ref to tsam {preset.tsam_delay * 1e12:.1f} ps, injections from {plan['injections'][0] * 1e9:.4f} ns, "
        f"stray edge at {plan['stray'] * 1e9:.3f} ns, back at {plan['returns'][0] * 1e9:.3f} ns, "
        f"stop at {plan['stop'] * 1e9:.3f} ns")

    wave, cpu_lor = lor_run(env, preset, plan)
    result = figures(wave, env["vdd"], plan)
    print(f"band = {preset.band}")
    print(f"fine = {preset.fine}")
    print(f"strength = {preset.strength}")
    print(f"flag_periods = {result['flag_periods']:.3f}")
    print(f"pulses_after_flag = {result['pulses_after_flag']}")
    print(f"code_changes = {result['code_changes']}")
    print(f"min_pulse_pct = {result['min_pulse_pct']:.3f}")
    print(f"cpu_preset_min = {preset.cpu / 60:.2f}")
    print(f"cpu_lor_min = {cpu_lor / 60:.2f}")
    print(f"cpu_min = {(preset.cpu + cpu_lor) / 60:.2f}")


def remeasure(folder, vdd):
    folder = Path(folder)
    plan = json.loads((folder / "lor_schedule.json").read_text())
    for name, value in figures(read_wrdata(folder / "lor.txt"), vdd, plan).items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="loss-of-reference bench, run by signoff")
    parser.add_argument("--remeasure", nargs=2, metavar=("FOLDER", "VDD"), help="figures of a finished run folder")
    args = parser.parse_args()
    try:
        if args.remeasure:
            remeasure(args.remeasure[0], float(args.remeasure[1]))
        else:
            main()
    except (BenchError, MeasureError, subprocess.CalledProcessError, OSError) as error:
        print(f"lor bench failed: {error}", file=sys.stderr)
        sys.exit(1)
