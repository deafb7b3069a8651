import math

import numpy as np


class MeasureError(ValueError):
    pass


def read_columns(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            table = np.loadtxt(handle, ndmin=2)
    except (OSError, ValueError) as problem:
        raise MeasureError(f"{path}: unreadable ({problem})") from None
    header = [word.lower() for word in header]
    if table.size == 0 or table.shape[1] != len(header):
        raise MeasureError(f"{path}: {table.shape[1] if table.size else 0} columns under {len(header)} names")
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: data holds nan or inf")
    columns = {}
    for name in names:
        if name.lower() not in header:
            raise MeasureError(f"{path}: no column {name}")
        columns[name] = table[:, header.index(name.lower())]
    return columns


def rising_crossings(time, value):
    """Times at which value rises through zero, by linear interpolation."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise MeasureError("time and value must be equal 1-d arrays of two points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("waveform holds nan or inf")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time must increase")
    index = np.flatnonzero((value[:-1] < 0) & (value[1:] >= 0))
    share = -value[index] / (value[index + 1] - value[index])
    return time[index] + share * (time[index + 1] - time[index])


def frequency(time, value, start, least_cycles=20):
    """Mean frequency of value over its rising zero crossings at or after start."""
    edges = rising_crossings(time, value)
    edges = edges[edges >= start]
    if len(edges) < least_cycles + 1:
        raise MeasureError(f"{len(edges)} rising crossings after {start:.3g} s, {least_cycles + 1} needed")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def peak_swing(time, value, start):
    """Half the peak-to-peak of value at or after start."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    settled = value[time >= start]
    if settled.size < 2:
        raise MeasureError("no samples after the start")
    return float(settled.max() - settled.min()) / 2


def window_range(table, low, high):
    """Lowest and highest frequency of a {(code, vtune): f} table with vtune inside [low, high]."""
    inside = [f for (code, vtune), f in table.items() if low <= vtune <= high]
    if not inside:
        raise MeasureError("no point inside the window")
    return min(inside), max(inside)


def least_overlap(table, low, high, middle):
    """Least overlap of adjacent codes inside [low, high], in percent of their step at middle."""
    codes = sorted({code for code, _ in table})
    if len(codes) < 2:
        raise MeasureError("fewer than two codes")
    worst = None
    for first, second in zip(codes, codes[1:]):
        spans = []
        for code in (first, second):
            inside = [f for (c, vtune), f in table.items() if c == code and low <= vtune <= high]
            if len(inside) < 2 or (code, middle) not in table:
                raise MeasureError(f"code {code} lacks points in the window")
            spans.append((min(inside), max(inside)))
        step = abs(table[(first, middle)] - table[(second, middle)])
        if step == 0:
            raise MeasureError(f"codes {first} and {second} have the same frequency")
        overlap = min(spans[0][1], spans[1][1]) - max(spans[0][0], spans[1][0])
        share = 100 * overlap / step
        worst = share if worst is None else min(worst, share)
    return worst


def nearest_code(table, target, middle):
    """Code whose frequency at middle is nearest target."""
    codes = sorted({code for code, vtune in table if vtune == middle})
    if not codes:
        raise MeasureError("no point at the middle of the window")
    return min(codes, key=lambda code: abs(table[(code, middle)] - target))


def local_gains(table, code):
    """Slopes df/dvtune between successive control voltages of one code, as (centre, slope) pairs."""
    points = sorted((vtune, f) for (c, vtune), f in table.items() if c == code)
    if len(points) < 2:
        raise MeasureError(f"code {code} has fewer than two control voltages")
    return [((v0 + v1) / 2, (f1 - f0) / (v1 - v0)) for (v0, f0), (v1, f1) in zip(points, points[1:])]


def edges_frequency(edges, begin, end, least_cycles=6):
    """Mean frequency of the rising edges that fall inside [begin, end]."""
    edges = np.asarray(edges, dtype=float)
    inside = edges[(edges >= begin) & (edges <= end)]
    if len(inside) < least_cycles + 1:
        raise MeasureError(f"{len(inside)} rising crossings between {begin:.4g} and {end:.4g} s, {least_cycles + 1} needed")
    return (len(inside) - 1) / (inside[-1] - inside[0])


def check_polarity(table):
    """Raise unless a higher band code lowers the frequency and a higher vtune
    raises it, at every point of a {(code, vtune): f} table."""
    codes = sorted({code for code, _ in table})
    voltages = sorted({vtune for _, vtune in table})
    for code in codes:
        row = [table[(code, vtune)] for vtune in voltages if (code, vtune) in table]
        if any(later <= earlier for earlier, later in zip(row, row[1:])):
            raise MeasureError(f"code {code}: frequency does not rise with vtune")
    for vtune in voltages:
        column = [table[(code, vtune)] for code in codes if (code, vtune) in table]
        if any(later >= earlier for earlier, later in zip(column, column[1:])):
            raise MeasureError(f"vtune {vtune} V: frequency does not fall as the band code rises")


def trap_true_frequency(frequency, step):
    """Frequency of a lossless resonator whose trapezoidal simulation at a fixed
    step runs at frequency. The rule slows a resonator by (pi f step)^2 / 3."""
    argument = math.pi * frequency * step
    if not 0 < argument < math.pi / 2:
        raise MeasureError(f"step {step:.3g} s is too long for {frequency:.4g} Hz")
    return math.tan(argument) / (math.pi * step)


def trap_simulated_frequency(frequency, step):
    """Inverse of trap_true_frequency."""
    if frequency <= 0 or step <= 0:
        raise MeasureError("frequency and step must be positive")
    return math.atan(math.pi * frequency * step) / (math.pi * step)


def vtune_for(table, code, target):
    """Control voltage at which code reaches target, by linear interpolation
    between its measured points, or None outside them."""
    points = sorted((vtune, f) for (c, vtune), f in table.items() if c == code)
    if len(points) < 2:
        raise MeasureError(f"code {code} has fewer than two control voltages")
    for (v0, f0), (v1, f1) in zip(points, points[1:]):
        if min(f0, f1) <= target <= max(f0, f1) and f1 != f0:
            return v0 + (target - f0) * (v1 - v0) / (f1 - f0)
    return None
