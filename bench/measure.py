import math
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


def read_raw(path, names=None):
    """Vectors of a binary ngspice transient raw file, by lower-case name."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no raw file")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise MeasureError(f"{path}: not a binary raw file")
    header = data[:marker].decode("ascii", "replace").split("\n")
    fields = {}
    variables = []
    in_variables = False
    for line in header:
        if in_variables and line.startswith("\t"):
            words = line.split()
            variables.append(words[1].lower())
            continue
        in_variables = False
        key, _, value = line.partition(":")
        fields[key.strip().lower()] = value.strip()
        if key.strip().lower() == "variables":
            in_variables = True
    if "real" not in fields.get("flags", ""):
        raise MeasureError(f"{path}: only real transient data is read")
    try:
        count = int(fields["no. variables"])
        points = int(fields["no. points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: header without variable or point count") from None
    if count != len(variables) or count < 2 or variables[0] != "time":
        raise MeasureError(f"{path}: variable list does not match its count")
    body = data[marker + len(b"Binary:\n"):]
    if len(body) != 8 * count * points:
        raise MeasureError(f"{path}: {len(body)} bytes of data for {points} points of {count} vectors")
    table = np.frombuffer(body, dtype="<f8").reshape(points, count)
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: data holds nan or inf")
    vectors = {name: table[:, index].copy() for index, name in enumerate(variables)}
    vectors["time"] = np.abs(vectors["time"])
    for name in names or []:
        if name.lower() not in vectors:
            raise MeasureError(f"{path}: no vector {name}")
    return vectors


def check_waveform(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape:
        raise MeasureError("time and value differ in shape")
    if len(time) < 2:
        raise MeasureError("a waveform needs two points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("waveform holds nan or inf")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time runs backwards")
    return time, value


def crossings(time, value, level, rising=True):
    """Times at which value crosses level, by linear interpolation."""
    time, value = check_waveform(time, value)
    above = value >= level
    if rising:
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    span = v1 - v0
    share = np.where(span != 0, (level - v0) / np.where(span != 0, span, 1), 0.0)
    return t0 + share * (t1 - t0)


def frequency(edges, start=0.0):
    """Mean frequency from rising edges at or after start."""
    edges = np.asarray(edges, dtype=float)
    edges = edges[edges >= start]
    if len(edges) < 3:
        raise MeasureError(f"{len(edges)} edges are too few for a frequency")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def phase_errors(ref_edges, fb_edges, period):
    """For each reference edge, the nearest feedback edge's delay from it (positive: feedback late)."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    if len(ref_edges) == 0 or len(fb_edges) == 0:
        raise MeasureError("no reference or feedback edges")
    where = np.clip(np.searchsorted(fb_edges, ref_edges), 1, len(fb_edges) - 1) if len(fb_edges) > 1 else np.zeros(len(ref_edges), int)
    before = fb_edges[np.maximum(where - 1, 0)]
    after = fb_edges[where]
    nearest = np.where(np.abs(after - ref_edges) < np.abs(before - ref_edges), after, before)
    error = nearest - ref_edges
    keep = np.abs(error) < period / 2
    return ref_edges[keep], error[keep]


def settled(errors, step, cycles=20, share=0.05, limit=None):
    """Whether the last cycles of phase error lie within share of the step around their mean.

    limit, when given, also bounds the magnitude of that mean (a static phase error)."""
    errors = np.asarray(errors, dtype=float)
    if step <= 0:
        raise MeasureError("the step must be positive")
    if len(errors) < cycles:
        return False
    tail = errors[-cycles:]
    centre = float(np.mean(tail))
    if np.max(np.abs(tail - centre)) > share * step:
        return False
    return limit is None or abs(centre) <= limit


def cycle_counts(fast_edges, slow_edges):
    """Fast edges counted in each interval between successive slow edges."""
    fast_edges = np.asarray(fast_edges, dtype=float)
    slow_edges = np.asarray(slow_edges, dtype=float)
    if len(slow_edges) < 2:
        raise MeasureError("fewer than two divider edges")
    positions = np.searchsorted(fast_edges, slow_edges)
    return np.diff(positions)


def ratio_held(fast_edges, slow_edges, ratio=3, start=0.0, least=10):
    """True when every slow cycle after start holds exactly ratio fast cycles."""
    slow_edges = np.asarray(slow_edges, dtype=float)
    slow_edges = slow_edges[slow_edges >= start]
    if len(slow_edges) < least + 1:
        raise MeasureError(f"only {len(slow_edges)} divider edges after {start:.3g} s")
    counts = cycle_counts(fast_edges, slow_edges)
    return bool(np.all(counts == ratio)), counts


def average_power(time, current, volts, start, stop):
    """Mean power that a supply delivers over [start, stop], from its ngspice branch current.

    ngspice counts a source's current from its positive node through it, so a supply that
    delivers power shows a negative current."""
    time, current = check_waveform(time, current)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError("power window lies outside the waveform")
    inside = (time > start) & (time < stop)
    grid = np.concatenate([[start], time[inside], [stop]])
    values = np.interp(grid, time, current)
    energy = float(np.sum(np.diff(grid) * (values[1:] + values[:-1]) / 2))
    power = -volts * energy / (stop - start)
    if power < 0:
        raise MeasureError("the supply absorbs power: current sign or node order is wrong")
    return power


def db(value):
    return 20 * math.log10(value)
