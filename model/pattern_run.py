#!/usr/bin/env python3
import argparse
import subprocess
import sys
from pathlib import Path

# benches/select.py would hide the standard module that subprocess needs
ROOT = Path(__file__).resolve().parents[1]
sys.path[0] = str(ROOT)

import numpy as np  # noqa: E402

from benches import beta as beta_bench, blocks, deck, kick  # noqa: E402
from benches.deck import BenchError, F_REF, T_REF  # noqa: E402
from benches.model import F_OUT, KICK_AIMS_PS, fractional_params  # noqa: E402
from model import loop_model  # noqa: E402
from tools.measure_error import MeasureError  # noqa: E402

WORD = 16 + 2 ** -16
# The MASH steps the select in eighths, so its pattern at this word repeats after 8192 periods.
PATTERN = 8192
SETTLE = 200                 # tracker and injection settle, as in the model bench's spur run


def log(text):
    print("# " + text, flush=True)


def main():
    parser = argparse.ArgumentParser(description="loop model over one whole MASH pattern at word 16 + 2^-16")
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args()

    env = deck.standalone_environment(args.corner, ROOT / "build/pattern" / args.corner)
    run = env["dir"]
    deck.prepare(run)
    cpu = 0.0

    # codes and kick curve on the reduced deck, as in the model bench
    preset = blocks.find_preset(env, F_OUT, log)
    cpu += preset.cpu
    guess = beta_bench.ZERO_GUESS.get(args.corner, kick.ZERO_GUESS)
    measured = beta_bench.measure_kick(env, preset, [guess + aim * 1e-12 for aim in KICK_AIMS_PS], tag="pattern_kick")
    cpu += measured["cpu"]
    params = beta_bench.model_params(preset, measured, env["vdd"])
    calibration = cpu

    # one whole pattern after the settling periods, tracker on
    fractional = fractional_params(params, WORD)
    log(f"word {WORD}: fine {fractional.fine0}, ring {fractional.f_free_hz / 1e9:.6f} GHz")
    result = loop_model.settling_run(run / "pattern", fractional, 0.0, periods=SETTLE + PATTERN + 1, track=True)
    cpu += result["cpu_s"]
    level, offset = loop_model.worst_spur_dbc(result["time"], result["lead"], WORD * F_REF,
                                              result["tsam"][SETTLE] - T_REF / 2, PATTERN)
    errors = result["error"][SETTLE:]
    fines = result["fine"][SETTLE:]
    log(f"error {np.min(errors) * 1e12:+.2f} to {np.max(errors) * 1e12:+.2f} ps, fine {np.min(fines)} to "
        f"{np.max(fines)}, worst spur at {offset / 1e3:.3f} kHz")
    figures = {
        "pattern_spur_dbc": level,
        "pattern_error_min_ps": np.min(errors) * 1e12,
        "pattern_error_max_ps": np.max(errors) * 1e12,
        "cpu_calibration_min": calibration / 60,
        "cpu_pattern_min": result["cpu_s"] / 60,
        "cpu_min": cpu / 60,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError, subprocess.CalledProcessError, OSError, ImportError) as error:
        print(f"pattern run failed: {error}", file=sys.stderr)
        sys.exit(1)
