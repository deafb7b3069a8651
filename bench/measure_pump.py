import math
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


def read_columns(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no data file")
    lines = path.read_text().split("\n")
    header = lines[0].split() if lines else []
    missing = [name for name in names if name not in header]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)}")
    try:
        table = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError:
        raise MeasureError(f"{path}: a row is not numeric") from None
    if table.ndim != 2 or table.shape[0] < 2 or table.shape[1] != len(header):
        raise MeasureError(f"{path}: rows do not match the header")
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: data holds nan or inf")
    columns = {name: table[:, header.index(name)] for name in names}
    if "time" in columns and np.any(np.diff(columns["time"]) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    return columns


def window(time, start, period, cycles):
    """Check that [start, start + cycles * period] lies inside the waveform, and return its end."""
    time = np.asarray(time, dtype=float)
    if period <= 0 or cycles < 1:
        raise MeasureError("the window needs a positive period and one cycle or more")
    stop = start + cycles * period
    if len(time) < 2 or start < time[0] or stop > time[-1]:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s lies outside the waveform")
    return stop


def charge_per_cycle(time, current, start, period, cycles):
    """Mean charge a cycle that a current carries over whole cycles, by the trapezoid rule."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    stop = window(time, start, period, cycles)
    inside = (time > start) & (time < stop)
    grid = np.concatenate([[start], time[inside], [stop]])
    values = np.interp(grid, time, current)
    return float(np.sum(np.diff(grid) * (values[1:] + values[:-1]) / 2)) / cycles


def fourier_peak(time, value, start, period, cycles, harmonic=1, points=400):
    """Peak amplitude of one harmonic of the cycle frequency, over whole cycles.

    The waveform is resampled on a uniform grid, and a drift taken from the first and last
    cycles' means is removed first, so that a slow change of the control voltage does not
    leak into the harmonic. A periodic part leaves every cycle's mean alike, so it is kept."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    window(time, start, period, cycles)
    count = points * cycles
    grid = start + period * np.arange(count) / points
    samples = np.interp(grid, time, value)
    if cycles > 1:
        means = samples.reshape(cycles, points).mean(axis=1)
        slope = (means[-1] - means[0]) / ((cycles - 1) * period)
        samples = samples - slope * (grid - start)
    phase = np.exp(-2j * math.pi * harmonic * np.arange(count) / points)
    return float(2 * abs(np.sum(samples * phase)) / count)


def spur_dbc(kvco, ripple, fref):
    """Reference spur of a narrow-band FM from a control ripple of peak ripple volts at fref."""
    if kvco <= 0 or fref <= 0:
        raise MeasureError("the VCO gain and the reference must be positive")
    if ripple <= 0:
        raise MeasureError("no ripple at the reference frequency")
    return 20 * math.log10(kvco * ripple / (2 * fref))


def rising_edges(time, value, level):
    """Times at which value rises through level, by linear interpolation."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    above = value >= level
    index = np.flatnonzero(~above[:-1] & above[1:])
    v0, v1 = value[index], value[index + 1]
    return time[index] + (level - v0) / (v1 - v0) * (time[index + 1] - time[index])


def find_balance(charge, slope, first=0.0, runs=5, tolerance=0.0, largest=60e-12):
    """Offset at which charge(offset) crosses zero, in at most runs calls of charge.

    slope is the expected charge per second of offset (the pump current), used for the first
    step. Once the zero is bracketed, the next offset is the secant's, or the bracket's middle
    when the secant would leave the bracket. The result is the secant zero of the two best points."""
    if slope <= 0 or runs < 2:
        raise MeasureError("the search needs a positive slope and two runs or more")
    points = [(first, charge(first))]
    step = -points[0][1] / slope
    step = math.copysign(min(max(abs(step), 1e-12), largest), step if step != 0 else 1.0)
    points.append((first + step, charge(first + step)))
    response = (points[1][1] - points[0][1]) / step
    if response < slope / 4:
        raise MeasureError(f"the charge moves {response * 1e3:.3g} fC/ps with the offset against about "
                           f"{slope * 1e3:.3g} fC/ps expected: a dead zone or a reversed pump")
    while len(points) < runs:
        best = sorted(points, key=lambda point: abs(point[1]))
        if abs(best[0][1]) <= tolerance:
            break
        below = [point for point in points if point[1] < 0]
        above = [point for point in points if point[1] > 0]
        (x0, q0), (x1, q1) = best[0], best[1]
        guess = x0 - q0 * (x1 - x0) / (q1 - q0) if q1 != q0 else x0
        if below and above:
            low = max(below, key=lambda point: point[1])
            high = min(above, key=lambda point: point[1])
            left, right = sorted([low[0], high[0]])
            if not left < guess < right:
                guess = (left + right) / 2
        elif abs(guess - x0) > largest:
            guess = x0 + math.copysign(largest, guess - x0)
        points.append((guess, charge(guess)))
    best = sorted(points, key=lambda point: abs(point[1]))
    (x0, q0), (x1, q1) = best[0], best[1]
    if q0 == 0 or q1 == q0:
        return x0, points
    zero = x0 - q0 * (x1 - x0) / (q1 - q0)
    if abs(zero - x0) > largest:
        raise MeasureError(f"no balance within {largest * 1e12:.0f} ps of the search's points")
    return zero, points


def frequency(time, value, start, stop):
    """Mean frequency from the rising zero crossings of value between start and stop."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if len(time) < 2 or start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError("frequency window lies outside the waveform")
    inside = (time >= start) & (time <= stop)
    edges = rising_edges(time[inside], value[inside], 0.0)
    if len(edges) < 10:
        raise MeasureError(f"{len(edges)} edges are too few for a frequency")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def worst(values, key=abs):
    """The value with the largest key, and its index."""
    values = list(values)
    if not values:
        raise MeasureError("no values to pick the worst from")
    index = max(range(len(values)), key=lambda position: key(values[position]))
    return values[index], index
