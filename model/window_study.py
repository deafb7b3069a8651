import csv
import sys
from fractions import Fraction
from pathlib import Path

import numpy as np

from loop_model import Curve, rising_root

BAND = (5.85e9, 6.15e9)
MIDDLE = 0.6
DRIFT_RANGE = (0.25, 0.95)
SAMPLES = 41


class StudyError(ValueError):
    pass


def read_table(path):
    """Tuning curves by code from a vco bench tuning.csv (code, vtune, f_ghz)."""
    path = Path(path)
    try:
        rows = list(csv.DictReader(path.open()))
    except OSError as problem:
        raise StudyError(f"{path}: {problem}") from None
    points = {}
    try:
        for row in rows:
            points.setdefault(int(row["code"]), []).append((float(row["vtune"]), float(row["f_ghz"]) * 1e9))
    except (KeyError, TypeError, ValueError):
        raise StudyError(f"{path}: not a table of code, vtune and f_ghz") from None
    if len(points) < 2 or any(len(curve) < 3 for curve in points.values()):
        raise StudyError(f"{path}: fewer than two codes or three levels a code")
    table = {}
    for code, curve in points.items():
        curve.sort()
        volts, frequencies = zip(*curve)
        if not np.all(np.isfinite(frequencies)) or np.any(np.diff(frequencies) <= 0) or np.any(np.diff(volts) <= 0):
            raise StudyError(f"{path}: code {code} does not rise with vtune")
        table[code] = Curve(volts, frequencies)
    return table


class Drifted:
    """A code's curve moved by share of the way from one temperature's table to the other's."""

    def __init__(self, first, second, share):
        self.first, self.second, self.share = first, second, share

    def value(self, vtune):
        return self.first.value(vtune) + self.share * (self.second.value(vtune) - self.first.value(vtune))

    def solve(self, target):
        return rising_root(self.value, target, -1.0, 2.0, rounds=40)


def drift_ends(first, second, window, share=1.0, band=BAND):
    """Lowest and highest vtune at the second temperature that holds the frequency of a code
    locked anywhere inside window at the first, over the codes that give a frequency in band."""
    ends = []
    for code, curve in first.items():
        if code not in second:
            raise StudyError(f"code {code} is missing at the second temperature")
        moved = Drifted(curve, second[code], share)
        for vtune in np.linspace(window[0], window[1], SAMPLES):
            frequency = curve.value(vtune)
            if band[0] <= frequency <= band[1]:
                ends.append(moved.solve(frequency))
    if not ends:
        raise StudyError("no code gives a frequency in the band inside the window")
    return min(ends), max(ends)


def least_overlap(table, window, middle=MIDDLE):
    """Least overlap of adjacent codes inside window, in percent of their step at middle."""
    codes = sorted(table)
    worst = None
    for first, second in zip(codes, codes[1:]):
        spans = [(table[code].value(window[0]), table[code].value(window[1])) for code in (first, second)]
        step = abs(table[first].value(middle) - table[second].value(middle))
        if step == 0:
            raise StudyError(f"codes {first} and {second} have the same frequency")
        share = 100 * (min(spans[0][1], spans[1][1]) - max(spans[0][0], spans[1][0])) / step
        worst = share if worst is None else min(worst, share)
    return worst


def covered(table, window, band=BAND, samples=121):
    """Whether every frequency of band is reached by some code inside window."""
    for frequency in np.linspace(band[0], band[1], samples):
        if not any(curve.value(window[0]) <= frequency <= curve.value(window[1]) for curve in table.values()):
            return False
    return True


def needed_cut(cold, hot, window, limits=DRIFT_RANGE, resolution=0.005):
    """Least share by which the tank's drift must shrink so that a code locked inside window at
    either end of the temperature range holds its frequency inside limits at the other."""
    def holds(cut):
        ends = [drift_ends(cold, hot, window, 1 - cut), drift_ends(hot, cold, window, 1 - cut)]
        return min(end[0] for end in ends) >= limits[0] and max(end[1] for end in ends) <= limits[1]

    if holds(0.0):
        return 0.0
    if not holds(1.0):
        raise StudyError("no cut of the drift keeps the held code inside the range")
    low, high = 0.0, 1.0
    while high - low > resolution:
        middle = 0.5 * (low + high)
        low, high = (low, middle) if holds(middle) else (middle, high)
    return float(high)


def study(low_tap, high_tap, vdd, cold, hot, own):
    window = (float(low_tap) * vdd, float(high_tap) * vdd)
    warming, cooling = drift_ends(cold, hot, window), drift_ends(hot, cold, window)
    return {
        "window_low_v": window[0],
        "window_high_v": window[1],
        "drift_low_v": min(warming[0], cooling[0]),
        "drift_high_v": max(warming[1], cooling[1]),
        "overlap_pct": least_overlap(own, window),
        "covered": int(all(covered(table, window) for table in (cold, hot, own))),
        "drift_cut_pct": 100 * needed_cut(cold, hot, window),
    }


if __name__ == "__main__":
    if len(sys.argv) != 7:
        print("usage: window_study.py LOW_TAP HIGH_TAP VDD COLD.csv HOT.csv OWN.csv (taps as shares, 15/48)",
              file=sys.stderr)
        sys.exit(2)
    try:
        taps = [Fraction(text) for text in sys.argv[1:3]]
        figures = study(taps[0], taps[1], float(sys.argv[3]), *(read_table(path) for path in sys.argv[4:7]))
    except (StudyError, ValueError, ZeroDivisionError) as problem:
        print(f"window study: {problem}", file=sys.stderr)
        sys.exit(1)
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
