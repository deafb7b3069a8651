import math

import numpy as np


class MeasureError(Exception):
    pass


def read_columns(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            header = [word.lower() for word in handle.readline().split()]
            table = np.loadtxt(handle, ndmin=2)
    except (OSError, ValueError) as problem:
        raise MeasureError(f"{path}: unreadable ({problem})") from None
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


def rising_crossings(time, value, level=0.0):
    """Times at which value rises through level, by linear interpolation."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float) - level
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise MeasureError("time and value must be equal 1-d arrays of two points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("waveform holds nan or inf")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time must increase")
    index = np.flatnonzero((value[:-1] < 0) & (value[1:] >= 0))
    share = -value[index] / (value[index + 1] - value[index])
    return time[index] + share * (time[index + 1] - time[index])


def falling_crossings(time, value, level=0.0):
    return rising_crossings(time, -np.asarray(value, dtype=float), -level)


def window_frequency(edges, start, stop, least=4, per_cycle=1):
    """Mean frequency of the edges inside [start, stop], per_cycle of them in a cycle."""
    inside = edges[(edges >= start) & (edges <= stop)]
    if len(inside) < least + 1:
        raise MeasureError(f"{len(inside)} edges between {start:.4g} and {stop:.4g} s, {least + 1} needed")
    return (len(inside) - 1) / (per_cycle * (inside[-1] - inside[0]))


def all_crossings(time, value, level=0.0):
    return np.sort(np.concatenate([rising_crossings(time, value, level), falling_crossings(time, value, level)]))


def cycle_points(crossings, time, control):
    """Frequency of the full cycle that starts at each crossing (rising and falling
    crossings together), and control averaged over that cycle."""
    crossings = np.asarray(crossings, dtype=float)
    if len(crossings) < 3:
        raise MeasureError("fewer than three crossings")
    time = np.asarray(time, dtype=float)
    control = np.asarray(control, dtype=float)
    integral = np.concatenate([[0.0], np.cumsum(0.5 * (control[1:] + control[:-1]) * np.diff(time))])
    begin, end = crossings[:-2], crossings[2:]
    mean = (np.interp(end, time, integral) - np.interp(begin, time, integral)) / (end - begin)
    return 0.5 * (begin + end), 1 / (end - begin), mean


def local_fit(control, value, grid, half_width, least=5):
    """value at each grid point from a parabola through the samples within half_width of it."""
    control = np.asarray(control, dtype=float)
    value = np.asarray(value, dtype=float)
    fitted = []
    for point in grid:
        near = np.abs(control - point) <= half_width
        if near.sum() < least or np.ptp(control[near]) < half_width / 2:
            raise MeasureError(f"too few samples near {point:.3f} to fit")
        fitted.append(np.polyfit(control[near] - point, value[near], 2)[-1])
    return np.array(fitted)


def injection_phase(fast_edges, slow_edges):
    """Position of each slow edge inside the fast cycle around it, from 0 to 1.

    For a divider locked to its input this is the injection phase in input cycles,
    free of the choice among the divider's equivalent states."""
    if len(fast_edges) < 2:
        raise MeasureError("fewer than two fast edges")
    index = np.searchsorted(fast_edges, slow_edges) - 1
    valid = (index >= 0) & (index < len(fast_edges) - 1)
    if not np.any(valid):
        raise MeasureError("no slow edge between fast edges")
    index = index[valid]
    return (slow_edges[valid] - fast_edges[index]) / (fast_edges[index + 1] - fast_edges[index])


def circular_mean(phases):
    """Mean of phases given in cycles, in [0, 1)."""
    angle = 2 * math.pi * np.asarray(phases, dtype=float)
    if angle.size == 0:
        raise MeasureError("no phase to average")
    length = math.hypot(np.mean(np.cos(angle)), np.mean(np.sin(angle)))
    if length < 0.9:
        raise MeasureError(f"the phase is not steady (resultant {length:.2f})")
    mean = math.atan2(np.mean(np.sin(angle)), np.mean(np.cos(angle))) / (2 * math.pi)
    mean = mean + 1.0 if mean < 0 else mean
    return 0.0 if mean >= 1.0 else mean


def held_ratio(fast_edges, slow_edges, ratio=3, tolerance=0.1):
    """True when every slow cycle holds exactly ratio fast cycles, counted by phase."""
    if len(slow_edges) < 3:
        raise MeasureError("fewer than three slow edges")
    inside = slow_edges[(slow_edges > fast_edges[0]) & (slow_edges < fast_edges[-1])]
    if len(inside) < 3:
        raise MeasureError("too few slow edges inside the fast record")
    index = np.searchsorted(fast_edges, inside) - 1
    share = (inside - fast_edges[index]) / (fast_edges[index + 1] - fast_edges[index])
    counts = np.diff(index + share)
    return bool(np.all(np.abs(counts - ratio) < tolerance))


def trap_frequency(frequency, step, other_step):
    """Frequency of a resonator simulated at step, carried over to other_step by the
    trapezoidal rule's slowing, f_simulated = atan(pi f step) / (pi step)."""
    true = math.tan(math.pi * frequency * step) / (math.pi * step)
    return math.atan(math.pi * true * other_step) / (math.pi * other_step)


def settled_phase(fast_edges, slow_edges, begin, end, drift, ratio=3):
    """Injection phase of the slow edges inside [begin, end], or None when the divider is
    not locked there: fewer than three slow edges, a slow cycle that does not hold ratio
    fast cycles, or a phase whose straight-line fit moves by more than drift cycles over
    half the window."""
    if np.count_nonzero((fast_edges >= begin) & (fast_edges <= end)) < 2 * ratio:
        raise MeasureError(f"too few source edges between {begin:.4g} and {end:.4g} s")
    slow = slow_edges[(slow_edges >= begin) & (slow_edges <= end)]
    # far from lock the divider can stop, which is no lock rather than a failed run
    if len(slow) < 3 or not held_ratio(fast_edges, slow, ratio):
        return None
    phases = injection_phase(fast_edges, slow)
    try:
        mean = circular_mean(phases)
    except MeasureError:
        return None
    unwrapped = mean + (phases - mean + 0.5) % 1.0 - 0.5
    slope = np.polyfit(slow - slow[0], unwrapped, 1)[0]
    if abs(slope) * 0.5 * (end - begin) > drift:
        return None
    return mean


def staircase_edge(detunings, locked):
    """Last detuning of a staircase that steps away from its first level, reached through
    locked levels only, and whether an unlocked level beyond it was seen."""
    detunings = np.asarray(detunings, dtype=float)
    if len(detunings) < 2 or len(detunings) != len(locked):
        raise MeasureError("a staircase needs two or more levels, each with its lock state")
    # only the levels up to the first one not held must step one way, because a beat
    # pulls the source's mean frequency
    unlocked = [index for index, held in enumerate(locked) if not held]
    steps = np.diff(detunings[:unlocked[0] + 1] if unlocked else detunings)
    if steps.size and not (np.all(steps > 0) or np.all(steps < 0)):
        raise MeasureError("the staircase does not step one way")
    if not locked[0]:
        raise MeasureError(f"no lock at the staircase's first level, {100 * detunings[0]:+.2f}%")
    edge = float(detunings[0])
    for detuning, held in zip(detunings[1:], locked[1:]):
        if not held:
            return edge, True
        edge = float(detuning)
    return edge, False


def pulse_charges(time, current, starts, width):
    """Charge of current over [start, start + width] for every start, by the trapezoid rule."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    charges = []
    for start in starts:
        if start < time[0] or start + width > time[-1]:
            raise MeasureError(f"the window at {start:.4g} s leaves the record")
        grid = np.linspace(start, start + width, 2001)
        charges.append(np.trapezoid(np.interp(grid, time, current), grid))
    return np.array(charges)


def filter_admittance(frequency, r_ohm, c1_f, c2_f):
    s = 2j * math.pi * np.asarray(frequency, dtype=float)
    return s * c2_f + s * c1_f / (1 + s * r_ohm * c1_f)


def fit_filter(frequency, admittance, tolerance=0.02):
    """R, C1 and C2 of the second-order filter from its admittance at vctrl.

    Once C2 is taken away, 1 / (Y - j w C2) = R + 1 / (j w C1), so C2 is the value
    that leaves a real part flat over frequency."""
    frequency = np.asarray(frequency, dtype=float)
    admittance = np.asarray(admittance, dtype=complex)
    if frequency.size < 4 or frequency.shape != admittance.shape:
        raise MeasureError("the admittance needs four or more frequencies")
    if not (np.all(np.isfinite(admittance)) and np.all(np.isfinite(frequency))):
        raise MeasureError("the admittance holds nan or inf")
    omega = 2 * math.pi * frequency
    highest = admittance.imag[-1] / omega[-1]
    if highest <= 0:
        raise MeasureError("the admittance is not capacitive")

    def spread(c2):
        real = (1 / (admittance - 1j * omega * c2)).real
        return np.std(real) / abs(np.mean(real))

    trials = highest * np.linspace(1e-4, 1 - 1e-6, 4000)
    best = trials[int(np.argmin([spread(c2) for c2 in trials]))]
    low, high = best - highest / 4000, best + highest / 4000
    for _ in range(100):
        first, second = low + 0.382 * (high - low), low + 0.618 * (high - low)
        if spread(first) < spread(second):
            high = second
        else:
            low = first
    c2 = 0.5 * (low + high)
    impedance = 1 / (admittance - 1j * omega * c2)
    r = float(np.median(impedance.real))
    c1 = float(np.median(-1 / (omega * impedance.imag)))
    if r <= 0 or c1 <= 0:
        raise MeasureError("the admittance is not that of the loop filter")
    worst = float(np.max(np.abs(filter_admittance(frequency, r, c1, c2) / admittance - 1)))
    if worst > tolerance:
        raise MeasureError(f"the filter fit misses the admittance by {100 * worst:.1f}%")
    return r, c1, float(c2)
