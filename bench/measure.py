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


def cycle_phase(edges, times):
    """Cycles of an edge train elapsed at each of times, counted from its first edge.

    Between two edges the phase is interpolated linearly, so a time just before an edge
    reads a fraction below the next whole number and never jumps a cycle."""
    edges = np.asarray(edges, dtype=float)
    times = np.asarray(times, dtype=float)
    if len(edges) < 2 or np.any(np.diff(edges) <= 0):
        raise MeasureError("an edge train needs two or more rising edges in time order")
    if len(times) and (times.min() < edges[0] or times.max() > edges[-1]):
        raise MeasureError("a time lies outside the edge train")
    index = np.clip(np.searchsorted(edges, times, side="right") - 1, 0, len(edges) - 2)
    return index + (times - edges[index]) / (edges[index + 1] - edges[index])


def cycles_by_phase(fast_edges, slow_edges):
    """Fast cycles in each slow cycle, read from the fast train's phase at the slow edges."""
    slow_edges = np.asarray(slow_edges, dtype=float)
    if len(slow_edges) < 2:
        raise MeasureError("fewer than two divider edges")
    return np.diff(cycle_phase(fast_edges, slow_edges))


def ratio_by_phase(fast_edges, slow_edges, ratio, tolerance=0.25):
    """True when every slow cycle holds ratio fast cycles, each within tolerance of a cycle."""
    cycles = cycles_by_phase(fast_edges, slow_edges)
    counts = np.rint(cycles).astype(int)
    held = bool(np.all(counts == ratio) and np.all(np.abs(cycles - ratio) <= tolerance))
    return held, counts


def mean_period(edges):
    """Least-squares period of an edge train."""
    edges = np.asarray(edges, dtype=float)
    if len(edges) < 3 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise MeasureError("a mean period needs three or more edges in time order")
    return float(np.polyfit(np.arange(len(edges)), edges, 1)[0])


def pulses(time, value, level):
    """Start and width of every whole high pulse of a waveform."""
    rises = crossings(time, value, level, rising=True)
    falls = crossings(time, value, level, rising=False)
    if len(rises) == 0:
        return np.array([]), np.array([])
    ends = np.searchsorted(falls, rises, side="right")
    whole = ends < len(falls)
    starts = rises[whole]
    return starts, falls[ends[whole]] - starts


def width_difference(ref_edges, up, down, period):
    """Up width less down width at each comparison.

    up and down are (starts, widths). A comparison takes the pulses that start within half a
    period of its reference edge and must find one of each."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    result = []
    for edge in ref_edges:
        chosen = []
        for starts, widths in (up, down):
            starts = np.asarray(starts, dtype=float)
            near = np.flatnonzero(np.abs(starts - edge) < period / 2)
            if len(near) != 1:
                raise MeasureError(f"{len(near)} pump pulses near the comparison at {edge:.4g} s")
            chosen.append(float(np.asarray(widths)[near[0]]))
        result.append(chosen[0] - chosen[1])
    return np.array(result)


def slope(times, values):
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if len(times) < 3 or times.shape != values.shape:
        raise MeasureError("a slope needs three or more points")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(values))):
        raise MeasureError("slope data hold nan or inf")
    return float(np.polyfit(times, values, 1)[0])


def correction_sign(phase_offset, width_offset, vtune_slope, least):
    """Sign of the loop's correction to a phase offset, or 0 when it is wrong or undecided.

    A late feedback (positive offset) must widen the up pulses and raise vtune. The offset
    must reach least in magnitude, or the sign of the answer means nothing."""
    if not all(math.isfinite(value) for value in (phase_offset, width_offset, vtune_slope, least)):
        raise MeasureError("correction inputs hold nan or inf")
    if least <= 0:
        raise MeasureError("the least offset must be positive")
    if abs(phase_offset) < least:
        return 0
    sign = 1 if phase_offset > 0 else -1
    if width_offset * sign <= 0 or vtune_slope * sign <= 0:
        return 0
    return sign


def peak_after_first(errors):
    """Largest phase error magnitude after the first comparison."""
    errors = np.asarray(errors, dtype=float)
    if len(errors) < 2 or not np.all(np.isfinite(errors)):
        raise MeasureError("a peak needs two or more finite phase errors")
    return float(np.max(np.abs(errors[1:])))


def settling_time(times, errors, start, step, cycles=20, share=0.05):
    """Time from start until the error last lay outside share of the step around its final value."""
    times = np.asarray(times, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if len(errors) < cycles or times.shape != errors.shape:
        raise MeasureError("too few phase errors for a settling time")
    final = float(np.mean(errors[-cycles:]))
    outside = np.flatnonzero(np.abs(errors - final) > share * step)
    if len(outside) == 0:
        return 0.0
    return float(times[outside[-1]] - start)


def largest_difference(first, second, least=20):
    """Largest difference of two responses sampled at the same comparisons, over their common length."""
    first = np.asarray(first, dtype=float)
    second = np.asarray(second, dtype=float)
    common = min(len(first), len(second))
    if common < least:
        raise MeasureError(f"only {common} common samples to compare")
    if not (np.all(np.isfinite(first[:common])) and np.all(np.isfinite(second[:common]))):
        raise MeasureError("a response holds nan or inf")
    return float(np.max(np.abs(first[:common] - second[:common])))
