#!/usr/bin/env python3
import argparse
import re
import subprocess
import sys
from fractions import Fraction
from pathlib import Path

# benches/select.py would hide the standard module that subprocess needs
ROOT = Path(__file__).resolve().parents[1]
sys.path[0] = str(ROOT)

import numpy as np  # noqa: E402

from benches import beta as beta_bench, blocks, deck, kick  # noqa: E402
from benches.deck import BenchError, F_REF, T_REF  # noqa: E402
from benches.model import KICK_AIMS_PS, fractional_params  # noqa: E402
from model import loop_model  # noqa: E402
from tools.measure_error import MeasureError  # noqa: E402

WORD = "16 + 1/65536"
SETTLE = 200                 # tracker and injection settle, as in the model bench's spur run
SHORTEST = 64                # a record holds whole patterns and at least this many periods
FRACTION_BITS = loop_model.FRACTION_BITS
EIGHTH_BITS = 13             # the MASH's input, the fraction of 8F


def log(text):
    print("# " + text, flush=True)


def parse_word(text):
    """A word written as a decimal or as a sum of whole numbers and fractions (16 + 1/65536,
    17 + 7/8 - 1/65536), checked to be a step of 2^-16 inside the word range."""
    compact = text.replace(" ", "")
    terms = re.findall(r"[+-]?[^+-]+", compact)
    if not terms or "".join(terms) != compact:
        raise BenchError(f"word {text!r} is not a sum of numbers and fractions")
    try:
        word = sum((Fraction(term) for term in terms), Fraction(0))
    except (ValueError, ZeroDivisionError):
        raise BenchError(f"word {text!r} is not a sum of numbers and fractions") from None
    steps = word * 2 ** FRACTION_BITS
    if steps.denominator != 1:
        raise BenchError(f"word {text!r} is not a multiple of 2^-{FRACTION_BITS}")
    if not 14 <= word <= 18:
        raise BenchError(f"word {text!r} lies outside 14 to 18")
    return word


def mash_period(word):
    """Reference periods after which the MASH 1-1 (rtl/mash11.sv) returns to its reset state at word,
    so that the pointer's pattern and the error it leaves repeat."""
    fraction = int((word - int(word)) * 2 ** FRACTION_BITS)
    modulus = 2 ** EIGHTH_BITS
    x = fraction % modulus
    first = second = carry = 0
    for count in range(1, 2 * modulus + 1):
        total = first + x
        first = total % modulus
        total = second + first
        second, carry = total % modulus, int(total >= modulus)
        if (first, second, carry) == (0, 0, 0):
            return count
    raise BenchError(f"the MASH at word {word} did not return to its reset state")


def record_length(period):
    """Whole patterns, at least SHORTEST periods."""
    return period * -(-SHORTEST // period)


def main():
    parser = argparse.ArgumentParser(description="loop model over whole MASH patterns at one word, outside sign-off")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--word", default=WORD, help="16 + x/65536 form or a decimal (default 16 + 1/65536)")
    args = parser.parse_args()
    exact = parse_word(args.word)
    word = float(exact)
    steps = int(exact * 2 ** FRACTION_BITS)
    period = mash_period(exact)
    pattern = record_length(period)

    env = deck.standalone_environment(args.corner, ROOT / "build/pattern" / f"{args.corner}_{steps}")
    run = env["dir"]
    deck.prepare(run)
    cpu = 0.0
    log(f"word {args.word} = {word:.10f} ({steps} / 65536), MASH period {period}, record {pattern} periods")

    # codes and kick curve on the reduced deck, as in the model bench
    preset = blocks.find_preset(env, word * F_REF, log)
    cpu += preset.cpu
    guess = beta_bench.ZERO_GUESS.get(args.corner, kick.ZERO_GUESS)
    measured = beta_bench.measure_kick(env, preset, [guess + aim * 1e-12 for aim in KICK_AIMS_PS], tag="pattern_kick")
    cpu += measured["cpu"]
    params = beta_bench.model_params(preset, measured, env["vdd"])
    calibration = cpu

    # whole patterns after the settling periods, tracker on
    fractional = fractional_params(params, word)
    log(f"word {word:.10f}: fine {fractional.fine0}, ring {fractional.f_free_hz / 1e9:.6f} GHz")
    result = loop_model.settling_run(run / "pattern", fractional, 0.0, periods=SETTLE + pattern + 1, track=True)
    cpu += result["cpu_s"]
    level, offset = loop_model.worst_spur_dbc(result["time"], result["lead"], word * F_REF,
                                              result["tsam"][SETTLE] - T_REF / 2, pattern)
    errors = result["error"][SETTLE:]
    fines = result["fine"][SETTLE:]
    log(f"error {np.min(errors) * 1e12:+.2f} to {np.max(errors) * 1e12:+.2f} ps, fine {np.min(fines)} to "
        f"{np.max(fines)}, worst spur at {offset / 1e3:.3f} kHz")
    figures = {
        "mash_period": period,
        "pattern_periods": pattern,
        "pattern_spur_dbc": level,
        "pattern_spur_offset_khz": offset / 1e3,
        "pattern_error_min_ps": np.min(errors) * 1e12,
        "pattern_error_max_ps": np.max(errors) * 1e12,
        "cpu_calibration_min": calibration / 60,
        "cpu_pattern_min": result["cpu_s"] / 60,
        "cpu_min": cpu / 60,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError, subprocess.CalledProcessError, OSError, ImportError) as error:
        print(f"pattern run failed: {error}", file=sys.stderr)
        sys.exit(1)
