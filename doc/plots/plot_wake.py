#!/usr/bin/env python3
"""Plot the wake-up of the whole macro from a top bench run."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from furlo import measure, post  # noqa: E402


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: plot_wake.py RUN_FOLDER/top.dat OUT.png")
    data = measure.read_wrdata(sys.argv[1], post.TOP_VECTORS)
    time = data["time"] * 1e9

    # Envelope of the tank, one value a cycle
    edges = np.arange(time[0], time[-1], 1e9 / post.F0)
    index = np.searchsorted(time, edges)
    tank = data["tp"] - data["tn"]
    envelope = [0.5 * np.ptp(tank[a:b]) if b > a else 0.0 for a, b in zip(index[:-1], index[1:])]

    figure, axes = plt.subplots(3, 1, figsize=(7, 6), sharex=True)
    axes[0].plot(time, data["vcore"], label="vcore")
    axes[0].set_ylabel("V")
    axes[0].legend(loc="lower right")
    for name in ("ldo_en", "bias_en", "ready"):
        axes[1].plot(time, data[name], label=name)
    axes[1].set_ylabel("V")
    axes[1].legend(loc="upper left")
    axes[2].plot(edges[:-1], envelope)
    axes[2].set_ylabel("tank diff. peak, V")
    axes[2].set_xlabel("time, ns")
    figure.suptitle("Wake-up at typical, code 4, 0.6 V tune (top bench, schematic)")
    figure.tight_layout()
    figure.savefig(sys.argv[2], dpi=80)
    print(f"wrote {sys.argv[2]}")


if __name__ == "__main__":
    main()
