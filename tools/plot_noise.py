#!/usr/bin/env python3
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

LABELS = {
    "ring": "ring devices",
    "header": "ring header",
    "ref": "refbuf and injgen",
    "dither": "tracking dither",
    "outbuf": "outbuf",
    "total": "total",
}


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: plot_noise.py PHASE_NOISE.csv OUTPUT.png")
    table = Path(sys.argv[1])
    if not table.is_file():
        sys.exit(f"plot_noise: {table} is missing; run make noise first")
    with table.open() as handle:
        names = handle.readline().strip().split(",")
    expected = ["offset_hz"] + [f"{name}_dbc_hz" for name in LABELS]
    if names != expected:
        sys.exit(f"plot_noise: {table} has columns {names}, not {expected}")
    data = np.loadtxt(table, delimiter=",", skiprows=1, ndmin=2)
    if data.shape[0] < 2 or data.shape[1] != len(expected) or not np.all(np.isfinite(data[:, 0])):
        sys.exit(f"plot_noise: {table} holds no usable rows")

    figure, axis = plt.subplots(figsize=(5.5, 3.6), dpi=100)
    for index, name in enumerate(LABELS, start=1):
        wide = name == "total"
        axis.semilogx(data[:, 0], data[:, index], linewidth=1.2 if wide else 0.9,
                      color="black" if wide else None, linestyle="--" if wide else "-", label=LABELS[name])
    axis.set_xlabel("offset from 4.0 GHz (Hz)")
    axis.set_ylabel("L(f) (dBc/Hz)")
    axis.set_title("Phase noise by source, typical corner (model estimate)", fontsize=10)
    axis.set_ylim(bottom=max(np.nanmin(data[:, 1:][np.isfinite(data[:, 1:])]) - 5, -180))
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=7, loc="lower left")
    figure.tight_layout()
    figure.savefig(sys.argv[2])


if __name__ == "__main__":
    main()
