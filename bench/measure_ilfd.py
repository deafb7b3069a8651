import math

import numpy as np

from measure_vco import MeasureError

# hold rule
HOLD_CYCLES = 8
HOLD_DRIFT = 0.0025


def rising_crossings(time, signal, hysteresis=0.0):
    """Times where signal rises through zero, linearly interpolated.

    A crossing counts only after the signal has been below -hysteresis, and
    it is dated where the signal passes zero."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape or time.size < 2:
        raise MeasureError("time and signal must be equal 1-d arrays")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise MeasureError("waveform holds non-finite values")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time must increase")
    below = signal < -hysteresis
    rising = np.flatnonzero((signal[:-1] < 0) & (signal[1:] >= 0)) + 1
    edges = []
    armed_from = -1
    below_index = np.flatnonzero(below)
    for i in rising:
        # armed when the signal was below -hysteresis since the last counted edge
        k = np.searchsorted(below_index, i - 1, side="right") - 1
        if k < 0 or below_index[k] <= armed_from:
            continue
        fraction = -signal[i - 1] / (signal[i] - signal[i - 1])
        edges.append(time[i - 1] + fraction * (time[i] - time[i - 1]))
        armed_from = i - 1
    return np.array(edges)


def fast_phase(fast_edges, times):
    """Fast cycles elapsed at each time, counted from the first fast edge and
    interpolated linearly between edges. Times outside the edges are an error."""
    fast_edges = np.asarray(fast_edges, dtype=float)
    times = np.asarray(times, dtype=float)
    if fast_edges.size < 2 or np.any(np.diff(fast_edges) <= 0):
        raise MeasureError("fast edges must be at least two, increasing")
    if times.size and (times[0] < fast_edges[0] or times[-1] > fast_edges[-1]):
        raise MeasureError("slow edges reach outside the fast edges")
    return np.interp(times, fast_edges, np.arange(fast_edges.size))


def cycles_per_period(fast_edges, slow_edges):
    """Whole fast cycles in each slow cycle, from the fast phase at the slow edges.

    Counting by phase rather than by edges between edges keeps the count
    steady when a slow edge falls next to a fast one."""
    phase = fast_phase(fast_edges, slow_edges)
    return np.rint(np.diff(phase)).astype(int)


def injection_phase(fast_edges, slow_edges, ratio=3):
    """Fast phase at each slow edge less ratio cycles a slow cycle, in fast cycles.

    In lock this settles to a constant whose fraction is the injection phase,
    and a slip moves it by a whole cycle."""
    phase = fast_phase(fast_edges, slow_edges)
    residual = phase - ratio * np.arange(phase.size)
    return residual - math.floor(residual[-1]) if residual.size else residual


def slips(fast_edges, slow_edges, ratio=3):
    """Whole fast cycles by which the injection phase has moved.

    A slow beat spreads each slip over many slow cycles, each of which still
    rounds to ratio fast cycles, so slips are counted from the phase."""
    phase = injection_phase(fast_edges, slow_edges, ratio)
    if phase.size < 2:
        raise MeasureError("too few slow edges to watch for slips")
    return int(math.floor(np.ptp(phase) + 0.5))


def frequency(edges):
    """Mean frequency over whole cycles between the first and last edge."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < 3:
        raise MeasureError("too few edges for a frequency")
    return (edges.size - 1) / (edges[-1] - edges[0])


def peak_swing(signal):
    """Half the peak-to-peak of a differential signal."""
    signal = np.asarray(signal, dtype=float)
    if signal.size == 0:
        raise MeasureError("empty waveform")
    return 0.5 * (np.max(signal) - np.min(signal))


def settled_value(times, values, least_points=6):
    """Final value of an exponential settling, fitted as final + a exp(-t / tau).

    Returns the final value, tau and an uncertainty: the larger of the rms
    residual and the change in the final value when the earlier half of the
    points is left out. A tau longer than the record means the record did not
    settle, and the caller should treat the value as unknown."""
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.shape != values.shape or times.size < least_points:
        raise MeasureError(f"{times.size} points to settle, {least_points} needed")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(values))):
        raise MeasureError("settling record holds non-finite values")

    def fit(t, y):
        best = None
        span = t[-1] - t[0]
        for tau in span * np.geomspace(0.02, 20.0, 240):
            shape = np.exp(-(t - t[-1]) / tau)
            matrix = np.column_stack([np.ones_like(t), shape])
            coefficients = np.linalg.lstsq(matrix, y, rcond=None)[0]
            error = float(np.sum((matrix @ coefficients - y) ** 2))
            if best is None or error < best[0]:
                best = (error, coefficients[0], tau)
        return best[1], best[2], math.sqrt(best[0] / t.size)

    final, tau, rms = fit(times, values)
    late = times.size // 2
    if times.size - late >= 4:
        later, _, _ = fit(times[late:], values[late:])
    else:
        later = final
    return final, tau, max(rms, abs(later - final))


def hold(fast_edges, slow_edges, stop, cycles, drift, ratio=3):
    """Whether the slow clock holds lock over its last cycles before stop.

    It holds when each of its last cycles carries exactly ratio fast cycles
    and the injection phase at their cycles + 1 edges moves by less than
    drift (in fast cycles, peak to peak). Returns the decision, the mean
    phase and its movement. A record whose fast edges do not span the
    window, or that is not finite and increasing, raises."""
    fast_edges = np.asarray(fast_edges, dtype=float)
    slow_edges = np.asarray(slow_edges, dtype=float)
    if fast_edges.ndim != 1 or slow_edges.ndim != 1:
        raise MeasureError("edge records must be 1-d")
    if not (np.all(np.isfinite(fast_edges)) and np.all(np.isfinite(slow_edges))):
        raise MeasureError("edge record holds non-finite times")
    if fast_edges.size < 2 * ratio * cycles or np.any(np.diff(fast_edges) <= 0) or np.any(np.diff(slow_edges) <= 0):
        raise MeasureError("edge record too short or out of order")
    late = fast_edges[fast_edges <= stop][-(ratio * cycles + 1):]
    period = (late[-1] - late[0]) / (late.size - 1)
    start = stop - ratio * (cycles + 2) * period
    if fast_edges[0] > start or fast_edges[-1] < stop - 2 * period:
        raise MeasureError(f"fast edges do not span the window before {stop:.4g} s")
    inside = slow_edges[(slow_edges >= start) & (slow_edges <= min(stop, fast_edges[-1]))][-(cycles + 1):]
    if inside.size < cycles + 1:
        return False, math.nan, math.inf
    if inside[-1] - inside[0] > ratio * (cycles + 0.5) * period:
        return False, math.nan, math.inf
    if not np.all(cycles_per_period(fast_edges, inside) == ratio):
        return False, math.nan, math.inf
    phase = injection_phase(fast_edges, inside, ratio)
    movement = float(np.ptp(phase))
    return movement < drift, float(np.mean(phase)), movement


def unwrap_phases(phases):
    """Phases in cycles, each moved by whole cycles to within half a cycle of
    their circular mean, so that the most extreme ones can be compared."""
    phases = np.asarray(phases, dtype=float)
    if phases.size == 0 or not np.all(np.isfinite(phases)):
        raise MeasureError("no finite phases to unwrap")
    angle = 2 * math.pi * phases
    centre = math.atan2(np.mean(np.sin(angle)), np.mean(np.cos(angle))) / (2 * math.pi)
    return centre + (phases - centre + 0.5) % 1.0 - 0.5


def probe_sides(phases, distance):
    """Side of each point to probe from its settled phase: +1 for points within
    distance of the latest phase, whose nearer edge is the low one since a slow
    divider settles later, -1 for points within distance of the earliest, and
    0 for the rest."""
    unwrapped = unwrap_phases(phases)
    late, early = unwrapped.max(), unwrapped.min()
    sides = np.zeros(unwrapped.size, dtype=int)
    sides[unwrapped >= late - distance] = 1
    sides[(unwrapped <= early + distance) & (late - unwrapped > unwrapped - early)] = -1
    return sides, unwrapped


def nearer_side(phase, phases):
    """+1 (low edge) when phase lies nearer the latest of phases, else -1."""
    unwrapped = unwrap_phases(np.append(np.asarray(phases, dtype=float), phase))
    late, early = unwrapped[:-1].max(), unwrapped[:-1].min()
    return 1 if late - unwrapped[-1] <= unwrapped[-1] - early else -1


def probe_capacitance(frequency, inductance, detuning):
    """Capacitor on each side that lowers a tank at frequency on a coil of
    inductance by the fractional detuning: dC = 2 C m with C = 1 / (w^2 L)."""
    if frequency <= 0 or inductance <= 0 or not 0 < detuning < 0.2:
        raise MeasureError("probe needs a positive frequency and inductance and a small detuning")
    return 2 * detuning / ((2 * math.pi * frequency) ** 2 * inductance)


def least_held(probes):
    """Least over probed points of the largest detuning each held.

    probes maps a point to a list of (detuning, held) trials. A point that
    held none counts as 0. Returns the point, its largest held detuning and
    the least detuning it slipped at above that, or None."""
    if not probes:
        raise MeasureError("no probes")
    best = None
    for point, trials in probes.items():
        if not trials:
            raise MeasureError(f"point {point} has no trials")
        held = [d for d, ok in trials if ok]
        largest = max(held) if held else 0.0
        above = [d for d, ok in trials if not ok and d > largest]
        slipped = min(above) if above else None
        if best is None or largest < best[1]:
            best = (point, largest, slipped)
    return best


def next_detunings(trials, down, up):
    """Next detuning of each point in a stepped search for the least held one.

    Points that have held nothing yet go down the ladder down; when every
    point held every trial, all go up the ladder up; otherwise the least is
    found and nothing follows."""
    unheld = [p for p, t in trials.items() if not any(ok for _, ok in t)]
    if unheld:
        following = {}
        for point in unheld:
            lower = [d for d in down if d < min(d for d, _ in trials[point])]
            if lower:
                following[point] = lower[0]
        return following
    if all(all(ok for _, ok in t) for t in trials.values()):
        largest = max(d for t in trials.values() for d, _ in t)
        higher = [d for d in up if d > largest]
        if higher:
            return {p: higher[0] for p in trials}
    return {}


def ladder_steps(trials, down, up):
    """Next detuning of each point in a search for the largest it holds,
    each point on its own.

    A point that has held nothing goes down the ladder down below its least
    trial, one that has slipped nothing goes up the ladder up above its
    largest, and a point with both a held and a slipped trial is done, as is
    one at a ladder's end."""
    following = {}
    for point, tried in trials.items():
        if not tried:
            raise MeasureError(f"point {point} has no trials")
        held = [d for d, ok in tried if ok]
        slipped = [d for d, ok in tried if not ok]
        if held and slipped:
            continue
        if held:
            higher = [d for d in up if d > max(held)]
            if higher:
                following[point] = higher[0]
        else:
            lower = [d for d in down if d < min(slipped)]
            if lower:
                following[point] = lower[0]
    return following


def phase_return(before, after):
    """Distance in cycles between two injection phases, across a whole cycle."""
    if not (math.isfinite(before) and math.isfinite(after)):
        raise MeasureError("a phase to compare is not finite")
    return abs((after - before + 0.5) % 1.0 - 0.5)


def time_mean(time, values):
    """Mean of a waveform over its time span, trapezoidal between samples."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.shape != values.shape or time.size < 2 or not np.all(np.diff(time) > 0):
        raise MeasureError("a mean needs at least two samples in increasing time")
    if not np.all(np.isfinite(values)):
        raise MeasureError("waveform holds non-finite values")
    return float(np.sum(np.diff(time) * (values[1:] + values[:-1]) / 2) / (time[-1] - time[0]))
