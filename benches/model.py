#!/usr/bin/env python3
import math
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import deck, loop  # noqa: E402
from benches.deck import BenchError, F_REF, T_REF  # noqa: E402
from model import loop_model  # noqa: E402
from tools.loop_measure import beta_from_changes  # noqa: E402
from tools.measure_error import MeasureError  # noqa: E402

# RUNS
BETA_START = 25e-12          # integer mode, fine code held
BETA_PERIODS = 12
BETA_FIT = 8                 # errors used for beta, before the drift offset dominates
FRACTIONAL_WORD = 16 + 1 / 64
SPUR_SETTLE = 200            # tracker and injection settle, reference periods
SPUR_RECORD = 256            # a whole number of the word's 64-period pattern


def log(text):
    print("# " + text, flush=True)


def fractional_params(params, word):
    """The fitted model moved to another word by the fine code alone, on the measured fine gain."""
    target = word * F_REF
    fine = int(min(max(round(params.fine0 + (target - params.f_free_hz) / params.fine_gain_hz), 0), 255))
    return replace(params, n_word=word, fine0=fine,
                   f_free_hz=params.f_free_hz + params.fine_gain_hz * (fine - params.fine0))


def main():
    env = deck.environment()
    run = env["dir"]
    vdd = env["vdd"]
    deck.prepare(run)
    figures = {}
    cpu = 0.0

    # block measurements on the reduced deck
    measured = loop.measure_blocks(env)
    cpu += measured["cpu"]
    params = loop.model_params(measured, vdd)
    log(f"model: ring {params.f_free_hz / 1e9:.5f} GHz at band {params.band} fine {params.fine0}, "
        f"{params.fine_gain_hz / 1e6:.3f} MHz per code, strength {params.strength}, "
        f"refb to tsam {params.tsam_delay_s * 1e12:.1f} ps")

    # injection response, integer mode with the fine code held
    response = loop_model.settling_run(run / "model_beta", params, BETA_START, periods=BETA_PERIODS, track=False)
    cpu += response["cpu_s"]
    beta = beta_from_changes(response["error"][:BETA_FIT])
    if not 0 < beta < 1:
        raise BenchError(f"the model's injection gives beta = {beta:.4f}, not a lock")
    figures["beta"] = beta
    figures["inj_bw_mhz"] = -math.log(1 - beta) * F_REF / (2 * math.pi) / 1e6

    # fractional lock at 16 + 1/64 with the tracker on
    fractional = fractional_params(params, FRACTIONAL_WORD)
    log(f"fractional word {FRACTIONAL_WORD}: fine {fractional.fine0}, ring {fractional.f_free_hz / 1e9:.5f} GHz")
    spur_run = loop_model.settling_run(run / "model_spur", fractional, 0.0,
                                       periods=SPUR_SETTLE + SPUR_RECORD + 1, track=True)
    cpu += spur_run["cpu_s"]
    level, offset = loop_model.worst_spur_dbc(spur_run["time"], spur_run["lead"], FRACTIONAL_WORD * F_REF,
                                              spur_run["tsam"][SPUR_SETTLE] - T_REF / 2, SPUR_RECORD)
    errors = spur_run["error"][SPUR_SETTLE:]
    log(f"fractional lock: error {np.min(errors) * 1e12:+.2f} to {np.max(errors) * 1e12:+.2f} ps, "
        f"fine {np.min(spur_run['fine'][SPUR_SETTLE:])} to {np.max(spur_run['fine'][SPUR_SETTLE:])}, "
        f"worst spur at {offset / 1e6:.3f} MHz")
    figures["frac_spur_dbc"] = level

    # Cold start at three words, the FLL bandwidth, self-test, the 16 + 2^-16 pattern, the
    # reference return and the supply step need the sequencer (manual=0), which this bench
    # does not run yet, so it prints no figure for them.
    log("not run: lock_time_us, fll_bw_mhz, selftest_failures, selftest_items, "
        "16 + 2^-16 pattern, reference return, supply step")

    figures["cpu_min"] = cpu / 60
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError, subprocess.CalledProcessError, OSError, ImportError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
