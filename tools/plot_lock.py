#!/usr/bin/env python3
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: plot_lock.py LOOP_RUN_FOLDER OUTPUT.png")
    run = Path(sys.argv[1])
    table = run / "loop_phase.csv"
    if not table.is_file():
        sys.exit(f"plot_lock: {table} is missing; run the loop bench first")
    data = np.loadtxt(table, delimiter=",", skiprows=1, ndmin=2)
    if data.shape[0] < 2 or data.shape[1] != 2:
        sys.exit(f"plot_lock: {table} holds no phase record")
    time, error = data[:, 0], data[:, 1]
    settled = np.mean(error[-5:])

    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    axis.plot(time, error, "o-", markersize=3)
    axis.axhline(settled, color="grey", linewidth=0.8, linestyle="--")
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("ring crossing before tsam (ps)")
    axis.set_title("Lock transient, N = 16, typical corner (schematic)")
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(sys.argv[2])


if __name__ == "__main__":
    main()
