import numpy as np


class MeasureError(Exception):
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
