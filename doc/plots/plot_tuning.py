import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

CORNERS = ("typical", "slow", "fast")


def read_table(path):
    curves = {}
    with open(path, newline="") as handle:
        for row in csv.DictReader(handle):
            curves.setdefault(int(row["code"]), []).append((float(row["vtune"]), float(row["f_ghz"])))
    if not curves:
        raise SystemExit(f"{path}: no rows")
    return {code: sorted(points) for code, points in curves.items()}


def main():
    if len(sys.argv) not in (2, 3):
        raise SystemExit("usage: plot_tuning.py RUN_FOLDER [PNG]  (RUN_FOLDER holds spec/vco/<corner>/tuning.csv)")
    folder = Path(sys.argv[1])
    target = Path(sys.argv[2]) if len(sys.argv) == 3 else Path(__file__).with_name("tuning.png")

    figure, axes = plt.subplots(1, len(CORNERS), figsize=(9, 3.4), sharey=True)
    for axis, corner in zip(axes, CORNERS):
        curves = read_table(folder / "spec" / "vco" / corner / "tuning.csv")
        for code, points in sorted(curves.items()):
            axis.plot(*zip(*points), marker="o", markersize=2, linewidth=0.8, color=plt.cm.viridis(code / 15))
        axis.axvspan(0.35, 0.85, color="0.93", zorder=0)
        axis.axhspan(5.85, 6.15, color="0.85", zorder=0)
        axis.set_title(corner, fontsize=9)
        axis.set_xlabel("vtune (V)", fontsize=8)
        axis.tick_params(labelsize=7)
        axis.grid(True, linewidth=0.3)
    axes[0].set_ylabel("VCO frequency (GHz)", fontsize=8)
    figure.suptitle("VCO tuning, codes 0 (top) to 15, schematic, bench vco", fontsize=9)
    figure.tight_layout()
    figure.savefig(target, dpi=90)


if __name__ == "__main__":
    main()
