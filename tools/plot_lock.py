#!/usr/bin/env python3
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def load(table):
    if not table.is_file():
        sys.exit(f"plot_lock: {table} is missing; run the loop bench first")
    data = np.loadtxt(table, delimiter=",", skiprows=1, ndmin=2)
    if data.shape[0] < 2 or data.shape[1] != 2:
        sys.exit(f"plot_lock: {table} holds no phase record")
    return data[:, 0], data[:, 1]


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: plot_lock.py LOOP_RUN_FOLDER OUTPUT.png")
    run = Path(sys.argv[1])
    settle_time, settle_error = load(run / "settle_phase.csv")
    step_time, step_error = load(run / "loop_phase.csv")

    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3.2), dpi=100)
    left.plot(np.arange(settle_error.size), settle_error, "o-", markersize=2)
    left.set_xlabel("reference period after enable")
    left.set_ylabel("ring crossing before tsam (ps)")
    left.set_title("Settling run (model)", fontsize=10)
    right.plot(np.arange(step_error.size), step_error, "o-", markersize=3)
    right.set_xlabel("reference period after enable")
    right.set_title("30 ps reference step, fine held (schematic)", fontsize=10)
    for axis in (left, right):
        axis.grid(alpha=0.3)
    figure.suptitle("Loop bench at N = 16, typical corner", fontsize=11)
    figure.tight_layout()
    figure.savefig(sys.argv[2])


if __name__ == "__main__":
    main()
