import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt


def read_table(path):
    curves = {}
    with open(path, newline="") as handle:
        for row in csv.DictReader(handle):
            curves.setdefault(int(row["code"]), []).append((float(row["vtune"]), float(row["f_ghz"])))
    if not curves:
        raise SystemExit(f"{path}: no rows")
    return {code: sorted(points) for code, points in curves.items()}


def main():
    source = Path(sys.argv[1]) if len(sys.argv) > 1 else Path("build/signoff/rudil.sim.vco/spec/vco/typical/tuning.csv")
    target = Path(sys.argv[2]) if len(sys.argv) > 2 else Path(__file__).with_name("tuning.png")
    curves = read_table(source)

    figure, axes = plt.subplots(figsize=(6.4, 4.8))
    colours = plt.cm.viridis
    for code, points in sorted(curves.items()):
        axes.plot(*zip(*points), marker="o", markersize=3, color=colours(code / 15), label=str(code))
    axes.axvspan(0.35, 0.85, color="0.92", zorder=0)
    axes.axhspan(5.85, 6.15, color="0.85", zorder=0)
    axes.set_xlabel("vtune (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title("VCO tuning by band code")
    axes.legend(title="code", ncol=2, fontsize=7, loc="center left", bbox_to_anchor=(1.0, 0.5))
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(target, dpi=120)


if __name__ == "__main__":
    main()
