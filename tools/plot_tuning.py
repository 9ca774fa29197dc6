#!/usr/bin/env python3
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

RANGE_GHZ = (3.4, 4.6)


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: plot_tuning.py OSC_RUN_FOLDER OUTPUT.png")
    table = Path(sys.argv[1]) / "osc_tuning.csv"
    if not table.is_file():
        sys.exit(f"plot_tuning: {table} is missing; run the osc bench first")
    data = np.loadtxt(table, delimiter=",", skiprows=1, ndmin=2)
    if data.shape != (32, 3):
        sys.exit(f"plot_tuning: {table} does not hold 32 bands")
    band, fine_zero, fine_top = data.T

    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    axis.fill_between(band, fine_top, fine_zero, alpha=0.3, label="fine 0 to 255")
    axis.plot(band, fine_zero, ".-", markersize=3, linewidth=0.8, label="fine 0")
    axis.plot(band, fine_top, ".-", markersize=3, linewidth=0.8, label="fine 255")
    for level in RANGE_GHZ:
        axis.axhline(level, color="grey", linestyle="--", linewidth=0.8)
    axis.set_xlabel("coarse band code")
    axis.set_ylabel("ring frequency (GHz)")
    axis.set_title("Ring tuning, typical corner (schematic)", fontsize=10)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(sys.argv[2])


if __name__ == "__main__":
    main()
