import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np


def main(source, target):
    table = np.loadtxt(source, delimiter=",", skiprows=1, ndmin=2)
    if table.shape[0] < 2 or table.shape[1] != 2:
        sys.exit(f"{source}: expected time and phase error columns")
    time_us = table[:, 0] * 1e6
    error_ps = table[:, 1] * 1e12
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    axes.plot(time_us, error_ps, marker=".", markersize=3, linewidth=0.8)
    final = float(np.mean(error_ps[-20:]))
    for edge in (final - 10, final + 10):
        axes.axhline(edge, color="grey", linewidth=0.6, linestyle="--")
    axes.set_xlabel("time (us)")
    axes.set_ylabel("phase error (ps)")
    axes.set_title("closed loop on transistors, 200 ps step, typical (schematic)", fontsize=9)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_lock.py phase_error.csv lock.png")
    main(sys.argv[1], sys.argv[2])
