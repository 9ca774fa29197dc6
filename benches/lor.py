#!/usr/bin/env python3
import argparse
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import blocks, deck  # noqa: E402
from benches.deck import BenchError, F_REF, T_REF  # noqa: E402
from tools.edges import crossings, crossings_diff  # noqa: E402
from tools.lor import code_changes, flag_periods, pulses_after  # noqa: E402
from tools.measure_error import MeasureError  # noqa: E402
from tools.pulse import min_pulse_pct  # noqa: E402
from tools.waveform import read_wrdata  # noqa: E402

N_INT = 16
F_OUT = N_INT * F_REF
T_OUT = 1 / F_OUT
T_STEP_MAX = blocks.T_STEP_MAX

# REFERENCE
# Edge 0 arms inj_en and loads the select on its falling edge. Injections 1 to 4 follow, the
# first placed so that tsam meets the ph0 - ph4 crossing, and then the reference stops low.
ARM_EDGE = 0.1e-9
FIRST_INJECTION = 2.5e-9    # earliest; edge 0 falls at 2.1 ns
INJECTIONS = 4
RUN_PERIODS = 12
TIMING_STOP = FIRST_INJECTION + 1.1e-9

CODE_NODES = ([f"v(xtop.band{i})" for i in range(5)] + [f"v(xtop.fine{i})" for i in range(8)]
              + [f"v(xtop.str{i})" for i in range(4)])
GATE_NODES = [f"v(xtop.ig{k})" for k in range(8)]


def log(text):
    print("# " + text, flush=True)


def logic_args(band, fine):
    # manual codes with the tracker on, so that the fine code moves until the hold
    return {"fcw": N_INT << 16, "manual": 1, "band": band, "fine": fine, "str": -1, "track": 1,
            "pointer": 0}


def timing_run(env, band, fine):
    """The lor deck with injection never enabled: ring crossings and the delay from ref to tsam."""
    run = env["dir"]
    vdd = env["vdd"]
    deck_path = run / "timing.sp"
    wr = run / "timing.txt"
    text = deck.deck_head(env, f"lor timing run, band {band} fine {fine}")
    text += deck.top_instance()
    text += deck.reference(vdd, [ARM_EDGE, FIRST_INJECTION], TIMING_STOP)
    text += deck.cosim(vdd, logic_args(band, fine))
    text += deck.ring_kick(vdd, band, fine)
    text += deck.control(wr, ["v(xtop.ph0)", "v(xtop.ph4)", "v(tsam)"], TIMING_STOP, T_STEP_MAX)
    deck_path.write_text(text)
    wave, cpu = deck.ngspice(deck_path, run / "timing.log", TIMING_STOP, wr)
    t = wave["time"]
    tsam = crossings(t, wave["v(tsam)"], vdd / 2, "rise")
    tsam = tsam[tsam > FIRST_INJECTION - 0.2e-9]
    if tsam.size != 1:
        raise BenchError(f"expected one tsam edge after the reference edge at "
                         f"{FIRST_INJECTION * 1e9:.2f} ns, found {tsam.size}")
    ring = crossings_diff(t, wave["v(xtop.ph0)"], wave["v(xtop.ph4)"], "rise")
    return ring, tsam[0] - FIRST_INJECTION, cpu


def first_injection_edge(ring, tsam_delay):
    for crossing in ring:
        edge = crossing - tsam_delay
        if edge >= FIRST_INJECTION:
            return edge
    raise BenchError("the timing run ends before a ring crossing that the first injection can meet")


def lor_run(env, band, fine, first):
    run = env["dir"]
    vdd = env["vdd"]
    rises = [ARM_EDGE] + [first + k * T_REF for k in range(INJECTIONS)]
    t_stop = RUN_PERIODS * T_REF
    deck_path = run / "lor.sp"
    wr = run / "lor.txt"
    vectors = (["v(ref)", "v(clkout)", "v(tsam)", "v(flag_lor)", "v(xtop.inj_en)"]
               + GATE_NODES + CODE_NODES)
    text = deck.deck_head(env, f"loss of reference at band {band} fine {fine}")
    text += deck.top_instance()
    text += deck.reference(vdd, rises, t_stop)
    text += deck.cosim(vdd, logic_args(band, fine), enable_at=ARM_EDGE + 0.1e-9)
    text += deck.ring_kick(vdd, band, fine)
    text += deck.control(wr, vectors, t_stop, T_STEP_MAX)
    deck_path.write_text(text)
    wave, cpu = deck.ngspice(deck_path, run / "lor.log", t_stop, wr)
    return wave, rises, cpu


def figures(wave, vdd, rises):
    """Flag delay, pulses and code changes after the flag, and the shortest output pulse."""
    t = wave["time"]
    reference = crossings(t, wave["v(ref)"], vdd / 2, "rise")
    if reference.size != len(rises):
        raise BenchError(f"{reference.size} reference edges in the run, {len(rises)} were set")
    flag = crossings(t, wave["v(flag_lor)"], vdd / 2, "rise")
    periods = flag_periods(reference, flag, T_REF)
    t_flag = flag[0]

    enable = crossings(t, wave["v(xtop.inj_en)"], vdd / 2, "rise")
    if enable.size != 1 or enable[0] > reference[1]:
        raise BenchError("inj_en did not rise once before the first injection")
    pulses, pulses_before = pulses_after(t, [wave[name] for name in GATE_NODES], t_flag, vdd)
    if pulses_before < INJECTIONS:
        raise BenchError(f"only {pulses_before} injection pulses seen before the flag, "
                         f"{INJECTIONS} were sent")
    changes, _ = code_changes(t, [wave[name] for name in CODE_NODES], t_flag, vdd)

    clock_rises = crossings(t, wave["v(clkout)"], vdd / 2, "rise")
    clock_falls = crossings(t, wave["v(clkout)"], vdd / 2, "fall")
    pulse = min_pulse_pct(clock_rises, clock_falls, T_OUT, reference[1])
    log(f"flag at {t_flag * 1e9:.3f} ns, last reference edge at {reference[-1] * 1e9:.3f} ns, "
        f"{pulses_before} pulses before the flag, shortest output pulse {pulse.level} at "
        f"{pulse.start * 1e9:.3f} ns")
    return {"flag_periods": periods, "pulses_after_flag": pulses, "code_changes": changes,
            "min_pulse_pct": pulse.pct}


def main():
    env = deck.environment()
    run = env["dir"]
    vdd = env["vdd"]
    deck.prepare(run)

    band, fine, gain, cpu = blocks.calibrate(env, F_OUT, log)
    log(f"band {band}, fine {fine}, {gain / 1e6:.3f} MHz per code")
    ring, tsam_delay, cpu_timing = timing_run(env, band, fine)
    cpu += cpu_timing
    first = first_injection_edge(ring, tsam_delay)
    log(f"ref to tsam {tsam_delay * 1e12:.1f} ps, first injection edge {first * 1e9:.4f} ns")

    wave, rises, cpu_lor = lor_run(env, band, fine, first)
    cpu += cpu_lor
    result = figures(wave, vdd, rises)
    print(f"band = {band}")
    print(f"fine = {fine}")
    print(f"flag_periods = {result['flag_periods']:.3f}")
    print(f"pulses_after_flag = {result['pulses_after_flag']}")
    print(f"code_changes = {result['code_changes']}")
    print(f"min_pulse_pct = {result['min_pulse_pct']:.3f}")
    print(f"cpu_lor_min = {cpu_lor / 60:.2f}")
    print(f"cpu_min = {cpu / 60:.2f}")


def remeasure(folder, vdd, first):
    wave = read_wrdata(Path(folder) / "lor.txt")
    rises = [ARM_EDGE] + [first + k * T_REF for k in range(INJECTIONS)]
    for name, value in figures(wave, vdd, rises).items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="loss-of-reference bench, run by signoff")
    parser.add_argument("--remeasure", nargs=3, metavar=("FOLDER", "VDD", "FIRST_EDGE"),
                        help="figures of a finished run folder")
    args = parser.parse_args()
    try:
        if args.remeasure:
            remeasure(args.remeasure[0], float(args.remeasure[1]), float(args.remeasure[2]))
        else:
            main()
    except (BenchError, MeasureError, subprocess.CalledProcessError, OSError) as error:
        print(f"lor bench failed: {error}", file=sys.stderr)
        sys.exit(1)
