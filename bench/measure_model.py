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
    # a slow edge after the record's last fast edge has no fast cycle around it
    slow = slow[(slow > fast_edges[0]) & (slow < fast_edges[-1])]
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


SERVO_PIECE = 0.5e-9


def servo_charges(offsets, period, on_time, up, down, zero, rep_f, share_f, gain):
    """Charge into a held vctrl at each comparison of a detector and pump whose replica
    node rep (rep_f) collects the current steered away from vctrl and whose servo trims
    the source current by gain times rep - vctrl. Offsets are feedback less reference. A
    switch that joins vctrl brings half of share_f charged to rep, and the two leave rep
    together at the reset."""
    rep, imbalance = 0.0, 0.0
    charges = []
    for offset in offsets:
        reference, feedback = 0.0, float(offset)
        end = max(reference, feedback) + on_time
        first = min(reference, feedback)
        charge = zero
        spans = [(first, max(reference, feedback), "up" if reference < feedback else "down"),
                 (max(reference, feedback), end, "both"), (end, first + period, "idle")]
        for begin, stop, state in spans:
            if state != "idle":
                charge += 0.5 * share_f * rep
            duration = stop - begin
            if duration <= 0:
                continue
            pieces = max(1, int(math.ceil(duration / SERVO_PIECE)))
            step = duration / pieces
            for _ in range(pieces):
                def slopes(level, trim):
                    into_rep = {"up": -down, "down": up + trim, "both": 0.0, "idle": trim}[state]
                    into_vctrl = {"up": up + trim, "down": -down, "both": trim, "idle": 0.0}[state]
                    return into_rep / rep_f, -gain * level, into_vctrl
                a = slopes(rep, imbalance)
                b = slopes(rep + step * a[0], imbalance + step * a[1])
                charge += 0.5 * step * (a[2] + b[2])
                rep += 0.5 * step * (a[0] + b[0])
                imbalance += 0.5 * step * (a[1] + b[1])
            if state == "both":
                rep -= share_f * rep / rep_f
        charges.append(charge - up * max(offset, 0.0) + down * max(-offset, 0.0) - zero)
    return np.array(charges)


def fit_servo(offsets, charges, period, on_time, up, down, zero, rep_f):
    """share_f, gain and the pump's one-sided currents under the servo that best fit the
    charge of every comparison, and the rms misfit. up and down, the detector run's gains,
    start the currents, which the fit moves because those gains already hold the charge that
    rep shares in the first comparisons of a train."""
    offsets = np.asarray(offsets, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if offsets.size < 6 or offsets.shape != charges.shape or not np.all(np.isfinite(charges)):
        raise MeasureError("the servo fit needs six or more finite charges, one for each offset")
    if not (np.any(offsets > 0) and np.any(offsets < 0)):
        raise MeasureError("the servo fit needs comparisons on both sides")

    def unpack(point):
        return (rep_f / (1 + math.exp(-point[0])), math.exp(point[1]),
                up * math.exp(point[2]), down * math.exp(point[3]))

    def misfit(point):
        share, rate, source, sink = unpack(point)
        linear = np.where(offsets > 0, source * offsets, sink * offsets) + zero
        predicted = linear + servo_charges(offsets, period, on_time, source, sink, zero, rep_f, share, rate)
        return float(np.mean((predicted - charges) ** 2))

    best = None
    for start in ((-1.0, math.log(1e3), 0.0, 0.0), (-1.0, math.log(1e4), 0.0, 0.0), (1.0, math.log(3e3), 0.3, 0.3)):
        point, value = simplex(misfit, np.array(start), 200)
        if best is None or value < best[1]:
            best = (point, value)
    point, value = best
    share, rate, source, sink = unpack(point)
    if not (0.5 < source / up < 2 and 0.5 < sink / down < 2):
        raise MeasureError(f"the servo fit gives {source * 1e6:.0f} and {sink * 1e6:.0f} uA against the "
                           f"detector's {up * 1e6:.0f} and {down * 1e6:.0f} uA")
    return share, rate, source, sink, math.sqrt(value)


def simplex(function, start, iterations, spread=0.5):
    """Nelder-Mead minimum of function from start."""
    points = [start] + [start + spread * row for row in np.eye(len(start))]
    values = [function(point) for point in points]
    for _ in range(iterations):
        order = np.argsort(values)
        points = [points[index] for index in order]
        values = [values[index] for index in order]
        centre = np.mean(points[:-1], axis=0)
        reflected = centre + (centre - points[-1])
        value = function(reflected)
        if value < values[0]:
            expanded = centre + 2 * (centre - points[-1])
            other = function(expanded)
            points[-1], values[-1] = (expanded, other) if other < value else (reflected, value)
        elif value < values[-2]:
            points[-1], values[-1] = reflected, value
        else:
            contracted = centre + 0.5 * (points[-1] - centre)
            other = function(contracted)
            if other < values[-1]:
                points[-1], values[-1] = contracted, other
            else:
                points = [points[0] + 0.5 * (point - points[0]) for point in points]
                values = [function(point) for point in points]
    index = int(np.argmin(values))
    return points[index], values[index]


def input_offsets(time, reference, feedback, edges, level):
    """Feedback less reference at the detector's inputs, from the rising crossings of both
    inputs nearest each source edge."""
    ref_rises = rising_crossings(time, reference, level)
    fb_rises = rising_crossings(time, feedback, level)
    offsets = []
    for edge in edges:
        if ref_rises.size == 0 or fb_rises.size == 0:
            raise MeasureError("an input never rises")
        ref = ref_rises[np.argmin(np.abs(ref_rises - edge))]
        fb = fb_rises[np.argmin(np.abs(fb_rises - ref))]
        if abs(ref - edge) > 0.5e-9 or abs(fb - ref) > 1e-9:
            raise MeasureError(f"no input edge near the comparison at {edge:.4g} s")
        offsets.append(fb - ref)
    return np.array(offsets)


def detector_gains(offsets, charges):
    """Charge at zero phase and the gain on either side, from comparisons at a small offset,
    a late feedback and an early one, with the phase taken at the detector's inputs. The
    charge is zero plus up times a late offset or down times an early one."""
    offsets = np.asarray(offsets, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if offsets.size != 3 or charges.size != 3 or not np.all(np.isfinite(charges)):
        raise MeasureError("three comparisons are needed")
    near, late, early = offsets
    if not early < near < late:
        raise MeasureError("the comparisons are not early, near and late in feedback")
    if not early < 0 < late:
        raise MeasureError("the comparisons do not straddle zero phase")
    rows = np.array([[1.0, max(offset, 0.0), min(offset, 0.0)] for offset in offsets])
    zero, up, down = np.linalg.solve(rows, charges)
    if up <= 0 or down <= 0:
        raise MeasureError(f"a leading reference must charge vctrl and a late one discharge it "
                           f"(up {up * 1e6:.1f} uA, down {down * 1e6:.1f} uA)")
    return float(zero), float(up), float(down)
