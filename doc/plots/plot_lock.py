import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np


def load(source):
    table = np.loadtxt(source, delimiter=",", skiprows=1, ndmin=2)
    if table.shape[0] < 2 or table.shape[1] != 2 or not np.all(np.isfinite(table)):
        sys.exit(f"{source}: expected time and phase error columns")
    return (table[:, 0] - table[0, 0]) * 1e6, table[:, 1] * 1e12


def main(sources, target):
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    for source in sources:
        time_us, error_ps = load(source)
        axes.plot(time_us, error_ps, marker=".", markersize=2, linewidth=0.8, label=Path(source).parent.name)
    axes.set_xlabel("time from the first comparison (us)")
    axes.set_ylabel("phase error (ps)")
    axes.set_title("full transistor loop, 200 ps steps from preset and in lock (extracted divider)", fontsize=9)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    if len(sys.argv) < 3:
        sys.exit("usage: plot_lock.py phase_error.csv [more.csv ...] lock.png")
    main(sys.argv[1:-1], sys.argv[-1])
