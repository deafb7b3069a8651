import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

SOURCES = ("vco", "ilfd", "pump", "filter", "detector", "dividers", "output")


def read_table(path):
    columns = {}
    with open(path, newline="") as handle:
        for row in csv.DictReader(handle):
            for key, value in row.items():
                columns.setdefault(key, []).append(float(value))
    needed = ["frequency_hz", "total_dbc_hz", *[f"{name}_dbc_hz" for name in SOURCES]]
    missing = [name for name in needed if name not in columns]
    if missing or not columns:
        raise SystemExit(f"{path}: no rows or no column {', '.join(missing)}")
    return columns


def main():
    if len(sys.argv) not in (3, 4):
        raise SystemExit("usage: plot_noise.py PHASE_NOISE_CSV RUN_NAME [PNG]")
    columns = read_table(Path(sys.argv[1]))
    target = Path(sys.argv[3]) if len(sys.argv) == 4 else Path(__file__).with_name("noise.png")

    figure, axis = plt.subplots(figsize=(7.2, 3.4))
    frequencies = columns["frequency_hz"]
    for index, name in enumerate(SOURCES):
        axis.semilogx(frequencies, columns[f"{name}_dbc_hz"], linewidth=0.9, color=plt.cm.tab10(index), label=name)
    axis.semilogx(frequencies, columns["total_dbc_hz"], linewidth=1.6, color="black", label="total")
    axis.axvspan(1e4, 1e8, color="0.94", zorder=0)
    axis.set_ylim(-170, -90)
    axis.set_xlabel("offset (Hz)", fontsize=8)
    axis.set_ylabel("phase noise of the 2.0 GHz clock (dBc/Hz)", fontsize=8)
    axis.set_title(f"Estimated phase noise by source, {sys.argv[2]}", fontsize=9)
    axis.tick_params(labelsize=7)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=7, loc="center left", bbox_to_anchor=(1.01, 0.5))
    figure.tight_layout()
    figure.savefig(target, dpi=90)


if __name__ == "__main__":
    main()
